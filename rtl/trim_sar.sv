// This controller trims the power stage's quiescent current by successive
// approximation. A rising edge on start runs a binary search on the 5-bit DAC
// code, MSB first, one bit every four clocks, while sense_en powers the
// replica and comparator, and the trial bit is kept when the comparator says
// the replica is still too weak (cmp high). A search that ends on code 0 or
// 31 has hit a rail and raises err, because a missing reference or a stuck
// comparator ends there too. load writes code_in to the DAC when idle.

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       cmp,
    output logic [4:0] dac,
    output logic       sense_en,
    output logic       done,
    output logic       err
);

    localparam logic [4:0] MID_CODE = 5'b10000;

    // cmp synchroniser
    logic cmp_meta, cmp_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // start edge
    // A start held high must not restart the search each time it ends, so
    // the controller acts on the rising edge. start is sampled without a
    // synchroniser to keep the tester's timing of the first trial code.
    logic start_seen, start_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_seen <= 1'b0;
        else
            start_seen <= start;
    end

    assign start_rise = start && !start_seen;

    // search state
    logic       busy;
    logic [4:0] trial;      // one-hot: the bit under test
    logic [1:0] phase;      // clocks into the current bit
    logic [4:0] kept;

    assign kept = cmp_sync ? dac : (dac & ~trial);

    // The decision for a bit is taken on the fourth edge after its trial
    // code went out, so the synchronised cmp reflects the bias after at
    // least two clocks of settling.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac      <= MID_CODE;
            busy     <= 1'b0;
            trial    <= 5'b0;
            phase    <= 2'd0;
            sense_en <= 1'b0;
            done     <= 1'b0;
            err      <= 1'b0;
        end else if (busy) begin
            phase <= phase + 2'd1;
            if (phase == 2'd3) begin
                if (trial == 5'b00001) begin
                    dac      <= kept;
                    busy     <= 1'b0;
                    sense_en <= 1'b0;
                    done     <= 1'b1;
                    err      <= (kept == 5'd0) || (kept == 5'd31);
                end else begin
                    dac   <= kept | (trial >> 1);
                    trial <= trial >> 1;
                end
            end
        end else if (start_rise) begin
            dac      <= MID_CODE;
            trial    <= MID_CODE;
            phase    <= 2'd0;
            busy     <= 1'b1;
            sense_en <= 1'b1;
            done     <= 1'b0;
            err      <= 1'b0;
        end else if (load) begin
            dac  <= code_in;
            done <= 1'b0;
            err  <= 1'b0;
        end
    end

endmodule
