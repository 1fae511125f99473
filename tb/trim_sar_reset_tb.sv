// Reset test of trim_sar: no unknown output once rst_n is asserted

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real CLOCK_NS = 1000.0;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       load;
    logic [4:0] code_in;
    logic       cmp;
    logic [4:0] dac;
    logic       sense_en;
    logic       done;
    logic       err;

    trim_sar dut (.*);

    int unknown_outputs = 0;
    int samples = 0;
    int unsigned seed = 32'd7331;

    // Icarus's $isunknown returns 1 for a concatenation of known bits, so
    // each output is tested through its reduction XOR.
    task automatic sample(input string when);
        logic [3:0] unknown;
        unknown = {(^dac) === 1'bx, sense_en === 1'bx || sense_en === 1'bz,
                   done === 1'bx || done === 1'bz, err === 1'bx || err === 1'bz};
        samples++;
        foreach (unknown[index])
            if (unknown[index])
                unknown_outputs++;
        if (unknown != 4'b0000 && unknown_outputs <= 8)
            $display("# %0t %s: dac %b sense_en %b done %b err %b", $time, when,
                     dac, sense_en, done, err);
    endtask

    task automatic arbitrary_inputs();
        start = $urandom(seed);
        load = $urandom(seed);
        code_in = $urandom(seed);
        cmp = $urandom(seed);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // every input unknown from time zero
        clk = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        load = 1'bx;
        code_in = 5'bx;
        cmp = 1'bx;
        #130;

        rst_n = 1'b0;
        #1;
        sample("reset asserted, clock and inputs unknown");

        // clock unknown, then running, with unknown and arbitrary inputs
        repeat (3) begin
            #200;
            clk = 1'bx;
            #1;
            sample("reset held, clock unknown");
        end
        clk = 1'b0;
        for (int edge_index = 0; edge_index < 12; edge_index++) begin
            if (edge_index < 6) begin
                start = 1'bx;
                load = 1'bx;
                code_in = 5'bx;
                cmp = 1'bx;
            end else begin
                arbitrary_inputs();
            end
            #(CLOCK_NS / 2) clk = 1'b1;
            #1;
            sample("reset held, clock running");
            #(CLOCK_NS / 2 - 1) clk = 1'b0;
            #1;
            sample("reset held, clock running");
        end

        // defined inputs, then release between clock edges
        start = 1'b0;
        load = 1'b0;
        code_in = 5'd0;
        cmp = 1'b0;
        #(CLOCK_NS / 4);
        rst_n = 1'b1;
        #1;
        sample("reset released");

        // idle clocks, a search with a random comparator, and a load
        fork
            forever #(CLOCK_NS / 2) clk = ~clk;
            forever begin
                @(negedge clk);
                #1;
                sample("after reset");
            end
        join_none

        repeat (5) @(posedge clk);
        #300 start = 1'b1;
        @(posedge clk);
        #300 start = 1'b0;
        repeat (24) begin
            @(posedge clk);
            #370 cmp = $urandom(seed);
        end
        #200 load = 1'b1;
        code_in = 5'd13;
        @(posedge clk);
        #300 load = 1'b0;
        repeat (5) @(posedge clk);
        #1;

        $display("unknown_outputs = %0d", unknown_outputs);
        if (samples < 60)
            $fatal(1, "only %0d samples taken", samples);
        $finish;
    end

endmodule
