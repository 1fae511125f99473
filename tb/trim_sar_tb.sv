// Self-checking testbench of trim_sar around a behavioural trim loop

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real CLOCK_NS = 1000.0;
    localparam int SEARCH_CLOCKS = 20;
    localparam logic [4:0] RESET_CODE = 5'b10000;

    // The comparator follows a code change after 1.37 us, inside the two
    // clocks that the synchroniser leaves and off the clock edges.
    localparam real SETTLE_NS = 1370.0;

    // replica current in uA: 4 uA base, 0.5 uA a code, slightly bowed
    localparam real BASE_UA = 4.0;
    localparam real LSB_UA = 0.5;
    localparam real BOW_UA = 0.004;

    typedef enum {LOOP, STUCK_HIGH, STUCK_LOW} loop_mode_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic       cmp;
    logic [4:0] dac;
    logic       sense_en;
    logic       done;
    logic       err;

    trim_sar dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("# %0t: %s", $time, what);
        end
    endtask

    // Icarus's $isunknown returns 1 for a concatenation of known bits, so
    // the outputs are tested through their reduction XOR.
    function automatic bit unknown(input logic [7:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    // Behavioural trim loop

    loop_mode_t mode = LOOP;
    real itrim_ua = 0.0;
    real chatter_ua = 0.0;      // half-width of the band where cmp chatters
    logic chatter_bit = 1'b0;
    real seen_ua = -1.0;        // replica current as the comparator sees it, -1 when off

    function automatic real replica_ua(input int code);
        return BASE_UA + LSB_UA * code + BOW_UA * code * code;
    endfunction

    always @(dac or sense_en)
        seen_ua <= #(SETTLE_NS) (sense_en === 1'b1 ? replica_ua(dac) : -1.0);

    // chatter at random times, from a fixed seed
    int unsigned seed = 32'd20240611;
    initial forever begin
        #($urandom(seed) % 173 + 29);
        chatter_bit = $urandom(seed) % 2;
    end

    always @* begin
        if (seen_ua < 0.0)
            cmp = 1'b0;
        else
            case (mode)
                STUCK_HIGH:     cmp = 1'b1;
                STUCK_LOW:      cmp = 1'b0;
                default:
                    if (seen_ua > itrim_ua - chatter_ua && seen_ua < itrim_ua + chatter_ua)
                        cmp = chatter_bit;
                    else
                        cmp = seen_ua < itrim_ua;
            endcase
    end

    // Reference search

    function automatic logic [4:0] expected_code(input real itrim);
        logic [4:0] code;
        code = 5'd0;
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            if (replica_ua(code | (5'd1 << bit_index)) < itrim)
                code |= 5'd1 << bit_index;
        return code;
    endfunction

    // itrim half way between the currents of target and target + 1
    function automatic real itrim_for(input int target);
        return (replica_ua(target) + replica_ua(target + 1)) / 2.0;
    endfunction

    // Invariants on every clock

    bit  checking = 1'b0;
    int  x_reports = 0;

    always @(posedge clk) begin
        #1;
        if (checking) begin
            if (unknown({dac, sense_en, done, err})) begin
                if (x_reports < 5)
                    check(1'b0, $sformatf("unknown output: dac %b sense_en %b done %b err %b",
                                          dac, sense_en, done, err));
                else
                    failures++;
                x_reports++;
            end
            check(!(sense_en && done), "sense_en and done high together");
            check(done || !err, "err high without done");
        end
    end

    // Tester

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // drive between clock edges, as an asynchronous tester does
    task automatic to_mid_clock();
        @(negedge clk);
        #200;
    endtask

    task automatic pulse_start();
        to_mid_clock();
        start = 1'b1;
        wait_clocks(1);
        #300;
        start = 1'b0;
    endtask

    // Run one search from a start pulse and check its timing and result. A
    // load pulse is given mid-search when load_code is not negative.
    task automatic search(input string name, input logic [4:0] want_code,
                          input logic want_err, input int load_code = -1);
        int clocks;
        int dac_changes;
        logic [4:0] last_dac;

        to_mid_clock();
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        check(sense_en === 1'b1, {name, ": sense_en not raised by start"});
        check(done === 1'b0, {name, ": done not cleared by start"});
        check(err === 1'b0, {name, ": err not cleared by start"});
        check(dac === RESET_CODE, $sformatf("%s: first trial %b, not 10000", name, dac));

        clocks = 0;
        dac_changes = 0;
        last_dac = dac;
        while (done !== 1'b1 && clocks < 3 * SEARCH_CLOCKS) begin
            if (load_code >= 0 && clocks == 9) begin
                #300;
                load = 1'b1;
                code_in = load_code[4:0];
                @(posedge clk);
                #300;
                load = 1'b0;
                #1;
            end else begin
                @(posedge clk);
                #1;
            end
            clocks++;
            if (dac !== last_dac)
                dac_changes++;
            last_dac = dac;
            if (done !== 1'b1)
                check(sense_en === 1'b1, $sformatf("%s: sense_en low at clock %0d of the search",
                                                   name, clocks));
        end

        check(clocks == SEARCH_CLOCKS,
              $sformatf("%s: done after %0d clocks, not %0d", name, clocks, SEARCH_CLOCKS));
        check(dac === want_code, $sformatf("%s: code %b, expected %b", name, dac, want_code));
        check(err === want_err, $sformatf("%s: err %b, expected %b", name, err, want_err));
        check(sense_en === 1'b0, {name, ": sense_en still high after done"});
        check(dac_changes <= 5, $sformatf("%s: dac changed %0d times", name, dac_changes));

        // done and the code hold while idle
        wait_clocks(6);
        #1;
        check(done === 1'b1, {name, ": done fell while idle"});
        check(dac === want_code, {name, ": code moved while idle"});
    endtask

    function automatic logic rail(input logic [4:0] code);
        return code == 5'd0 || code == 5'd31;
    endfunction

    // Cases

    initial begin
        logic [4:0] code;
        int done_falls;
        int searches_seen;
        int chatter_kept;
        int chatter_dropped;

        $timeformat(-9, 0, " ns", 0);
        if ($test$plusargs("dump")) begin
            $dumpfile("trim_sar_tb.vcd");
            $dumpvars(0, trim_sar_tb);
        end

        #2300;
        rst_n = 1'b1;
        checking = 1'b1;
        wait_clocks(3);

        // every target code
        mode = LOOP;
        for (int target = 0; target < 32; target++) begin
            itrim_ua = itrim_for(target);
            code = expected_code(itrim_ua);
            check(code == target, $sformatf("reference search gives %0d for target %0d",
                                            code, target));
            search($sformatf("target %0d", target), target[4:0], rail(target[4:0]));
        end

        // itrim below the first code's current
        itrim_ua = BASE_UA - LSB_UA;
        search("itrim below code 0", 5'd0, 1'b1);

        // stuck and missing comparator inputs
        itrim_ua = itrim_for(12);
        mode = STUCK_HIGH;
        search("comparator stuck high", 5'd31, 1'b1);
        mode = STUCK_LOW;
        search("comparator stuck low", 5'd0, 1'b1);
        mode = LOOP;

        // With itrim open the replica is never below the reference.
        itrim_ua = 0.0;
        search("itrim open", 5'd0, 1'b1);

        // load while idle
        to_mid_clock();
        load = 1'b1;
        code_in = 5'd21;
        wait_clocks(1);
        #1;
        check(dac === 5'd21, $sformatf("load while idle: dac %b, expected 10101", dac));
        check(done === 1'b0, "load while idle: done not cleared");
        check(err === 1'b0, "load while idle: err not cleared");
        check(sense_en === 1'b0, "load while idle: sense_en raised");
        #300;
        load = 1'b0;
        wait_clocks(4);
        #1;
        check(dac === 5'd21, "load while idle: code not held after load fell");

        // Load during a search is ignored, so the search ends with its own code
        // and the host loads again after done.
        itrim_ua = itrim_for(9);
        search("load while busy", 5'd9, 1'b0, 27);
        to_mid_clock();
        load = 1'b1;
        code_in = 5'd27;
        wait_clocks(1);
        #300;
        load = 1'b0;
        #1;
        check(dac === 5'd27 && done === 1'b0, "load after the busy search: code not written");

        // reset in the middle of a search
        itrim_ua = itrim_for(22);
        pulse_start();
        wait_clocks(9);
        #350;
        rst_n = 1'b0;
        #1;
        check(dac === RESET_CODE, $sformatf("reset mid-search: dac %b, not 10000", dac));
        check(sense_en === 1'b0, "reset mid-search: sense_en high");
        check(done === 1'b0, "reset mid-search: done high");
        check(err === 1'b0, "reset mid-search: err high");
        wait_clocks(3);
        #1;
        check(dac === RESET_CODE && sense_en === 1'b0 && done === 1'b0 && err === 1'b0,
              "reset held: outputs moved");
        #400;
        rst_n = 1'b1;
        wait_clocks(6);
        #1;
        check(sense_en === 1'b0 && done === 1'b0 && dac === RESET_CODE,
              "after reset: activity without start");
        search("search after reset", 5'd22, 1'b0);

        // Start held high runs one search, and done then stays until the next start.
        itrim_ua = itrim_for(5);
        to_mid_clock();
        start = 1'b1;
        done_falls = 0;
        searches_seen = 0;
        fork
            begin
                wait_clocks(4 * SEARCH_CLOCKS);
            end
            forever begin
                @(posedge sense_en);
                searches_seen++;
            end
            forever begin
                @(negedge done);
                done_falls++;
            end
        join_any
        disable fork;
        #1;
        check(searches_seen == 1, $sformatf("start held: %0d searches, expected 1", searches_seen));
        check(done_falls == 1, $sformatf("start held: done fell %0d times, expected once at start",
                                         done_falls));
        check(done === 1'b1 && dac === 5'd5, $sformatf("start held: done %b code %b, expected 1 00101",
                                                       done, dac));
        to_mid_clock();
        start = 1'b0;
        wait_clocks(4);
        #1;
        check(done === 1'b1 && dac === 5'd5, "start released: result not held");
        itrim_ua = itrim_for(26);
        search("start after a held start", 5'd26, 1'b0);

        // A start that rises during a search is not kept for later.
        itrim_ua = itrim_for(17);
        pulse_start();
        wait_clocks(6);
        to_mid_clock();
        start = 1'b1;
        wait_clocks(2 * SEARCH_CLOCKS);
        #1;
        check(done === 1'b1 && dac === 5'd17,
              $sformatf("start rising mid-search: done %b code %b", done, dac));
        to_mid_clock();
        start = 1'b0;
        wait_clocks(2);

        // Comparator chatter around the threshold: itrim lies on a code's own
        // current, so either neighbour is right but never an unknown.
        chatter_ua = 0.15;
        chatter_kept = 0;
        chatter_dropped = 0;
        for (int target = 1; target < 32; target += 3) begin
            logic [4:0] got;
            for (int repeat_index = 0; repeat_index < 3; repeat_index++) begin
                itrim_ua = replica_ua(target);
                to_mid_clock();
                start = 1'b1;
                @(posedge clk);
                #300;
                start = 1'b0;
                wait_clocks(SEARCH_CLOCKS + 2);
                #1;
                got = dac;
                if (got == target)
                    chatter_kept++;
                else
                    chatter_dropped++;
                check(!unknown({dac, done, err, sense_en}),
                      $sformatf("chatter at %0d: unknown output", target));
                check(done === 1'b1, $sformatf("chatter at %0d: no done", target));
                check(got == target || got == target - 1,
                      $sformatf("chatter at %0d: code %0d", target, got));
                check(err === rail(got), $sformatf("chatter at %0d: err %b with code %0d",
                                                   target, err, got));
            end
        end
        chatter_ua = 0.0;
        check(chatter_kept > 0 && chatter_dropped > 0,
              $sformatf("chatter reached one side only (%0d kept, %0d dropped)",
                        chatter_kept, chatter_dropped));

        checking = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog, in clocks
    initial begin
        #(CLOCK_NS * 5000);
        $display("# watchdog: the cases did not finish");
        $fatal(1, "watchdog");
    end

endmodule
