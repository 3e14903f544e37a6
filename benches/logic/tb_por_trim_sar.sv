// prints "case ...", "FAIL ...", "result NAME N", then "end"
`timescale 1ns / 1ps
module tb_por_trim_sar;
    localparam int VRISE0_UV = 1_370_000;
    localparam int STEP_UV = 14_000;
    localparam int PERIOD_NS = 1000;      // tester clock, 1 MHz
    localparam int REARM_MIN_NS = 10_000;
    localparam int WAIT_MIN_NS = 40_000;
    localparam int SAMPLE_NS = 40_000;    // DET is taken as it was this long after REARM fell
    localparam int SETTLE_NS = 5_000;     // the comparator at ordinary overdrive
    localparam int MAX_CYCLES = 400;      // four trials take 4 x 52

    logic clk = 1'b0;
    logic rst_n = 1'b1;  // the tester has not yet asserted reset at power-up
    logic det;
    logic [3:0] trim;
    logic rearm, done;
    int vdd_uv = 0;
    int settle_ns = SETTLE_NS;
    int slow_settle_ns = SETTLE_NS;
    int slow_band_uv = 0;

    int failures = 0;
    int cases = 0;
    int unknown_bits = 0;
    bit answered[16];
    bit finished = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    por_trim_sar dut (.clk, .rst_n, .det, .trim, .rearm, .done);

    por_det_model #(.VRISE0_UV(VRISE0_UV), .STEP_UV(STEP_UV)) detector (
        .vdd_uv, .trim, .rearm, .settle_ns, .slow_settle_ns, .slow_band_uv, .det);

    function automatic int vrise_uv(input int code);
        return VRISE0_UV + STEP_UV * code;
    endfunction

    function automatic int unknown(input logic [5:0] v);
        int n = 0;
        for (int i = 0; i < 6; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // protocol checks
    realtime rise_t = 0, fall_t = 0;
    logic [3:0] trials[$];
    bit reset_seen = 1'b0;
    bit moved = 1'b0;  // reported once a trial

    always @(negedge rst_n) begin
        trials.delete();
        reset_seen = 1'b1;
        #1 unknown_bits += unknown({trim, rearm, done});
    end

    always @(negedge clk) if (reset_seen) unknown_bits += unknown({trim, rearm, done});

    always @(posedge rearm) begin
        if (rst_n === 1'b1 && trials.size() > 0 && $realtime - fall_t < WAIT_MIN_NS)
            fail($sformatf("next trial %0.0f ns after REARM fell", $realtime - fall_t));
        rise_t = $realtime;
    end

    always @(posedge done)
        if (rst_n === 1'b1 && $realtime - fall_t < WAIT_MIN_NS)
            fail($sformatf("done %0.0f ns after REARM fell", $realtime - fall_t));

    always @(negedge rearm) begin
        if (rst_n !== 1'b1) fail("REARM fell during reset");
        if ($realtime - rise_t < REARM_MIN_NS)
            fail($sformatf("REARM high for %0.0f ns", $realtime - rise_t));
        fall_t = $realtime;
        moved = 1'b0;
        trials.push_back(trim);
    end

    always @(posedge clk)
        if (rst_n === 1'b1 && rearm === 1'b0 && done === 1'b0 && trials.size() > 0 && trim !== trials[$]
            && !moved) begin
            moved = 1'b1;
            fail($sformatf("TRIM moved from %0d to %0d while REARM was low", trials[$], trim));
        end

    // trials of a search ending on code a
    function automatic string expected_trials(input int a);
        string s = "";
        for (int i = 3; i >= 0; i--)
            s = {s, i == 3 ? "" : ",", $sformatf("%0d", ((a >> (i + 1)) << (i + 1)) | (1 << i))};
        return s;
    endfunction

    function automatic string seen_trials();
        string s = "";
        foreach (trials[i]) s = {s, i == 0 ? "" : ",", $sformatf("%0d", trials[i])};
        return s;
    endfunction

    // one search as the tester runs it
    task automatic search(input string name, input int vdd, input int want, input string why,
                          input int slow_ns = SETTLE_NS, input int band_uv = 0);
        int cycles = 0;
        bit ok = 1'b1;
        logic [3:0] got;
        rst_n = 1'b0;
        #1;
        if ({trim, rearm, done} !== {4'b1000, 1'b1, 1'b0}) begin
            fail($sformatf("%s: outputs %b %b %b 1 ns into reset", name, trim, rearm, done));
            ok = 1'b0;
        end
        vdd_uv = vdd;
        slow_settle_ns = slow_ns;
        slow_band_uv = band_uv;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        while (done !== 1'b1 && cycles < MAX_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        got = trim;
        if (done !== 1'b1) begin
            fail($sformatf("%s: no done after %0d cycles", name, cycles));
            ok = 1'b0;
        end
        if (got !== 4'(want) || seen_trials() != expected_trials(want)) ok = 1'b0;
        // held until the next reset
        repeat (20) begin
            @(negedge clk);
            if (trim !== got || rearm !== 1'b0 || done !== 1'b1) begin
                fail($sformatf("%s: outputs moved after done", name));
                ok = 1'b0;
                break;
            end
        end
        cases++;
        if (ok) answered[want] = 1'b1;
        else failures++;
        $display("case %s vdd_uv=%0d expect=%0d got=%0d trials=%s %s: %s", name, vdd, want, got,
                 seen_trials(), ok ? "pass" : "FAIL", why);
        #130;  // off the clock edges for the next reset
    endtask

    task automatic summary();
        if (!finished) begin
            finished = 1'b1;
            for (int k = 0; k < 16; k++)
                if (!answered[k]) fail($sformatf("no passing search ended on code %0d", k));
            $display("result failures %0d", failures);
            $display("result cases %0d", cases);
            $display("result reset_unknown_bits %0d", unknown_bits);
            $display("end");
        end
    endtask

    initial begin
        // power-up: outputs unknown until the tester asserts reset
        #2300;
        if (unknown({trim, rearm, done}) != 6) fail("outputs known before the first reset");
        search("reset_powerup", vrise_uv(5) + STEP_UV / 2, 5,
               "reset asserted at power-up with every output unknown; VDD between codes 5 and 6");

        // every code as the answer: VDD held halfway between its threshold and the next
        for (int k = 0; k < 16; k++)
            search($sformatf("code_%0d", k), vrise_uv(k) + STEP_UV / 2, k,
                   "VDD halfway between this code's threshold and the next");

        // at the threshold DET = 1, so a code whose threshold equals VDD is kept
        search("at_threshold_8", vrise_uv(8), 8, "VDD equal to code 8's threshold, the MSB trial: DET = 1 keeps it");
        search("at_threshold_7", vrise_uv(7), 7, "VDD equal to code 7's threshold: DET = 1 keeps it");
        search("at_threshold_1", vrise_uv(1), 1, "VDD equal to code 1's threshold, the last trial: DET = 1 keeps it");
        search("at_threshold_15", vrise_uv(15), 15, "VDD equal to the highest threshold: DET = 1 keeps it");
        search("below_threshold_7", vrise_uv(7) - 1, 6, "VDD 1 uV below code 7's threshold: DET = 0 drops it");
        search("below_all", vrise_uv(0) - 50_000, 0, "VDD 50 mV below code 0's threshold: every trial reads below");
        search("above_all", vrise_uv(15) + 100_000, 15, "VDD 100 mV above code 15's threshold: every trial reads above");

        // slow DET at 0.2 mV overdrive, read as it was 40 us after REARM fell:
        // settled before that edge keeps the code, after it leaves the code below
        search("settle_before_10", vrise_uv(10) + 200, 10,
               "code 10's trial settles 10 ns before the edge 40 us after REARM fell: read above, code 10",
               SAMPLE_NS - 10, 1000);
        search("settle_after_10", vrise_uv(10) + 200, 9,
               "code 10's trial settles 10 ns after that edge: read below, then code 9 reads above, code 9",
               SAMPLE_NS + 10, 1000);
        search("settle_before_8", vrise_uv(8) + 200, 8,
               "the MSB trial settles 10 ns before that edge: read above, code 8",
               SAMPLE_NS - 10, 1000);
        search("settle_after_8", vrise_uv(8) + 200, 7,
               "the MSB trial settles 10 ns after that edge: read below, then codes 4, 6, 7 read above, code 7",
               SAMPLE_NS + 10, 1000);

        // reset mid-search, off the clock edges
        fork
            search("interrupted", vrise_uv(12) + STEP_UV / 2, 12, "cut short by the reset that follows");
        join_none
        repeat (3) @(negedge rearm);
        #17_300;
        disable fork;
        search("reset_mid_search", vrise_uv(3) + STEP_UV / 2, 3,
               "reset 17.3 us into the third trial of a search for code 12, then VDD between codes 3 and 4");

        summary();
        $finish(0);
    end

    initial begin
        #20ms;
        fail("the bench ran out of time");
        summary();
        $finish(0);
    end
endmodule
