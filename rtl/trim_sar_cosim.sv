// d_cosim wrapper: one input and one output vector, because ngspice's
// Verilator shim reorders separate ports.

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [9:0] in_bits,     // clk rst_n start load code_in[4:0] cmp
    output logic [7:0] out_bits     // dac[4:0] sense_en done err
);

    trim_sar sar (
        .clk     (in_bits[9]),
        .rst_n   (in_bits[8]),
        .start   (in_bits[7]),
        .load    (in_bits[6]),
        .code_in (in_bits[5:1]),
        .cmp     (in_bits[0]),
        .dac     (out_bits[7:3]),
        .sense_en(out_bits[2]),
        .done    (out_bits[1]),
        .err     (out_bits[0])
    );

endmodule
