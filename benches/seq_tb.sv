// seq_tb: self-checking bench of the sequencer (rtl/seq.sv) inside the real-number model
// (model/vicringmix_model.sv), in Icarus. 50 MHz clock; every EN and RST_N change lies 5-13 ns
// from a rising clock edge, so each edge samples a settled level.
//
// Prints, once it has run to its end:
//   failures = N          failed checks (row seq_bench_failures, max 0)
//   unknown_outputs = N   output samples found x or z (BIAS_EN, CLAMP, READY) or not a finite
//                         number (IFP, IFN, IDD) from the first reset on (row seq_unknown_outputs)
// and how many checks and samples ran. A bench that stops early (the watchdog, a compile or run
// error) prints neither figure and exits non-zero.
//
// Tests, in order:
//   reset     RST_N low with the clock stopped: every output known at once; then held 10 edges
//   wake      enable to READY: outputs low for the two synchroniser edges, BIAS_EN and CLAMP at
//             the third, CLAMP held CLAMP_CYCLES edges (at most 25), READY one edge after CLAMP
//             drops, enable edge to READY at most 500 ns; the model's supply current at most
//             50 uA with BIAS_EN low, at READY within 2 % of its settled on value, IFP = IFN
//             while CLAMP, and the IF common mode at READY within 10 mV of its settled value
//   drop      EN dropped after 1 .. 22 edges (every edge from the enable edge to READY): every
//             output low by the third edge after the drop and after, READY only if its edge
//             came; supply current low 200 ns later; then a whole wake to READY from scratch
//   pulse     EN pulses of 5 ns between edges (no effect), and across one and two edges
//             (shorter than the synchroniser): BIAS_EN for as many edges, never READY
//   rst_mid   RST_N low in the synchroniser, in the clamp and with READY: every output low at
//             once, with no clock edge; EN still high at the release: a whole wake again
//   vdd_ok    VDD_OK (VDD present) low with EN high: before EN rises (VDDD up first, EN high,
//             VDD absent for 40 edges), in the clamp and with READY: every output low at once,
//             with no clock edge, and at every edge while it is low, never READY; released
//             with EN still high: a whole wake again
//   signal    one wake with the LO on and an RF envelope applied: IFP = IFN while CLAMP
// Besides the tests, every edge compares the three outputs with the sequence that the
// specification gives for the run of synchronised EN samples (the cycle check).
`timescale 1ns / 1ps
module seq_tb;
    // ---- the specification's figures and the bench's tolerances
    localparam real T_CLK        = 20.0;     // ns, 50 MHz
    localparam int  CLAMP_CYCLES = 18;       // rtl/seq.sv's clamp hold (architecture: 18)
    localparam int  CLAMP_MAX    = 25;       // the specification: at most 25 cycles
    localparam int  SYNC_EDGES   = 2;        // edges in the synchroniser before BIAS_EN's edge
    localparam real WAKE_MAX_NS  = 500.0;    // enable edge to READY
    localparam real IDD_PD_MAX   = 50e-6;    // A, power-down current (pd_current row)
    localparam real IDD_ON_MIN   = 1e-3;     // A, "on": far above power-down
    localparam real IDD_ON_MAX   = 140e-3 / 2.5;  // A, the supply-power row at 2.5 V
    localparam real BIAS_TOL     = 0.02;     // supply current at READY against settled (wake row, 2 %)
    localparam real IFCM_TOL     = 10e-3;    // V, IF common mode at READY against settled
    localparam real CLAMP_TOL    = 1e-3;     // V, |IFP - IFN| while CLAMP
    localparam int  SETTLE_EDGES = 15;       // 300 ns after READY: the settled values (the wake
                                             // bench reads them 280 ns after READY)
    localparam int  PD_EDGES     = 10;       // 200 ns after BIAS_EN falls: power-down current
    localparam int  MAX_PRINTED  = 40;       // failure lines printed
    localparam int  TESTS        = 36;       // directed tests that must run to their end

    logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, lo_on = 1'b0;
    logic vdd_ok = 1'b1;                     // VDD present (seq's VDD_OK)
    real  rf_re = 0.0, rf_im = 0.0;
    real  ifp, ifn, idd;
    logic bias_en, clamp, ready;

    vicringmix_model #(.PARAMS("")) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .vdd_ok(vdd_ok),
        .rf_re(rf_re), .rf_im(rf_im), .lo_on(lo_on),
        .ifp(ifp), .ifn(ifn), .idd(idd),
        .bias_en(bias_en), .clamp(clamp), .ready(ready)
    );

    // ---- clock: stopped for the first reset test, then rising edges every 20 ns from 100 ns
    bit clk_run = 1'b0;
    initial begin
        wait (clk_run);
        forever begin clk = 1'b1; #(T_CLK / 2); clk = 1'b0; #(T_CLK / 2); end
    end

    // ---- counters
    int checks = 0, failures = 0, tests_done = 0;
    int samples = 0, unknowns = 0, cycle_checks = 0;
    real clamp_diff_max = 0.0;

    function automatic bit bad_real(input real v);
        return (v != v) || (v > 1e30) || (v < -1e30);   // NaN or infinite
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MAX_PRINTED) $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Unknown or floating outputs, counted from the first reset on.
    bit reset_seen = 1'b0;
    task automatic sample_known(input string where);
        samples++;
        // one $isunknown a signal: Icarus 13 answers 1 for some concatenations of known bits
        if ($isunknown(bias_en) || $isunknown(clamp) || $isunknown(ready)
            || bad_real(ifp) || bad_real(ifn) || bad_real(idd)) begin
            unknowns++;
            if (unknowns <= MAX_PRINTED)
                $display("UNKNOWN at %0.1f ns (%s): bias_en=%b clamp=%b ready=%b ifp=%g ifn=%g idd=%g",
                         $realtime, where, bias_en, clamp, ready, ifp, ifn, idd);
        end
    endtask
    always @(posedge clk) if (reset_seen) begin #1; sample_known("rising edge"); end
    always @(negedge clk) if (reset_seen) begin #1; sample_known("falling edge"); end

    // ---- the cycle check: h counts the edges in a row at which the synchronised EN (EN as
    // sampled two edges before) was high. The specification's sequence: BIAS_EN from h = 1,
    // CLAMP for h = 1 .. CLAMP_CYCLES, READY from h = CLAMP_CYCLES + 2 (one edge after CLAMP drops).
    bit e1 = 1'b0, e2 = 1'b0;
    int h = 0;
    wire rst_all_n = rst_n & vdd_ok;         // VDD_OK low resets as RST_N does
    always @(posedge clk or negedge rst_all_n) begin
        if (!rst_all_n) begin
            e1 = 1'b0; e2 = 1'b0; h = 0;
        end else begin
            h = e2 ? h + 1 : 0;
            e2 = e1; e1 = en;
        end
    end
    bit cycle_on = 1'b0;
    always @(posedge clk) if (cycle_on) begin
        #1;
        cycle_checks++;
        check(bias_en === (h >= 1) && clamp === (h >= 1 && h <= CLAMP_CYCLES)
              && ready === (h >= CLAMP_CYCLES + 2),
              $sformatf("cycle check: h=%0d, bias_en=%b clamp=%b ready=%b", h, bias_en, clamp, ready));
    end

    real t_ready = -1.0;
    always @(posedge ready) t_ready = $realtime;

    // ---- helpers
    task automatic after_edge(input real ph);  // wait for the next rising edge, then ph ns
        @(posedge clk); #(ph);
    endtask

    task automatic all_low(input string what);
        check(bias_en === 1'b0 && clamp === 1'b0 && ready === 1'b0,
              $sformatf("%s: bias_en=%b clamp=%b ready=%b, all low expected", what, bias_en, clamp, ready));
    endtask

    // Supply current low: sampled PD_EDGES edges (200 ns) on, all outputs held low meanwhile.
    task automatic power_down_current(input string tag);
        for (int e = 0; e < PD_EDGES; e++) begin
            after_edge(1.0);
            all_low($sformatf("%s: power-down edge %0d", tag, e + 1));
        end
        check(idd <= IDD_PD_MAX, $sformatf("%s: supply current %g A with BIAS_EN low, at most %g A",
                                           tag, idd, IDD_PD_MAX));
    endtask

    // The whole wake sequence from a start event (EN rise, or RST_N release with EN high) at
    // t0, 5-13 ns after an edge. Every loop is bounded by a count of edges.
    task automatic run_sequence(input real t0, input string tag, input bit settle = 1'b1);
        int  len;
        real cm_r, idd_r, cm_f, idd_f, d;
        for (int e = 1; e <= SYNC_EDGES; e++) begin
            after_edge(1.0);
            all_low($sformatf("%s: synchroniser edge %0d", tag, e));
        end
        after_edge(1.0);
        check(bias_en === 1'b1 && clamp === 1'b1 && ready === 1'b0,
              $sformatf("%s: BIAS_EN and CLAMP at edge %0d after the start (bias_en=%b clamp=%b ready=%b)",
                        tag, SYNC_EDGES + 1, bias_en, clamp, ready));
        len = 0;
        for (int e = 0; e < CLAMP_MAX + 15 && clamp === 1'b1; e++) begin
            len++;
            check(bias_en === 1'b1 && ready === 1'b0,
                  $sformatf("%s: clamp cycle %0d: bias_en=%b ready=%b", tag, len, bias_en, ready));
            for (int s = 0; s < 2; s++) begin   // 1 ns and 11 ns after the edge
                d = (ifp > ifn) ? ifp - ifn : ifn - ifp;
                if (d > clamp_diff_max) clamp_diff_max = d;
                check(d <= CLAMP_TOL, $sformatf("%s: |IFP - IFN| = %g V while CLAMP", tag, d));
                if (s == 0) #10;
            end
            after_edge(1.0);
        end
        check(len == CLAMP_CYCLES, $sformatf("%s: CLAMP held %0d edges, %0d expected", tag, len, CLAMP_CYCLES));
        check(len <= CLAMP_MAX, $sformatf("%s: CLAMP held %0d edges, at most %0d", tag, len, CLAMP_MAX));
        check(bias_en === 1'b1 && ready === 1'b0,
              $sformatf("%s: the edge CLAMP drops: bias_en=%b ready=%b (READY one edge later)", tag, bias_en, ready));
        t_ready = -1.0;
        after_edge(1.0);
        check(bias_en === 1'b1 && clamp === 1'b0 && ready === 1'b1,
              $sformatf("%s: READY one edge after CLAMP drops (bias_en=%b clamp=%b ready=%b)",
                        tag, bias_en, clamp, ready));
        check(t_ready > 0.0 && t_ready - t0 <= WAKE_MAX_NS,
              $sformatf("%s: start to READY %0.1f ns, at most %0.1f ns", tag, t_ready - t0, WAKE_MAX_NS));
        if (!settle) return;                  // a wake that only has to reach READY
        cm_r = (ifp + ifn) / 2.0;
        idd_r = idd;
        for (int e = 0; e < SETTLE_EDGES; e++) begin
            after_edge(1.0);
            check(bias_en === 1'b1 && clamp === 1'b0 && ready === 1'b1,
                  $sformatf("%s: steady on, edge %0d after READY", tag, e + 1));
        end
        cm_f = (ifp + ifn) / 2.0;
        idd_f = idd;
        check(idd_f >= IDD_ON_MIN && idd_f <= IDD_ON_MAX,
              $sformatf("%s: settled supply current %g A, on: %g .. %g A", tag, idd_f, IDD_ON_MIN, IDD_ON_MAX));
        check(idd_f > 0.0 && (idd_r - idd_f) <= BIAS_TOL * idd_f && (idd_f - idd_r) <= BIAS_TOL * idd_f,
              $sformatf("%s: supply current at READY %g A, settled %g A (2 %%)", tag, idd_r, idd_f));
        check((cm_r - cm_f) <= IFCM_TOL && (cm_f - cm_r) <= IFCM_TOL,
              $sformatf("%s: IF common mode at READY %g V, settled %g V (10 mV)", tag, cm_r, cm_f));
    endtask

    // EN rises ph ns after an edge, and the whole sequence follows.
    task automatic wake(input string tag, input real ph, input bit settle = 1'b1);
        real t0;
        check(idd <= IDD_PD_MAX, $sformatf("%s: supply current %g A before the enable, at most %g A",
                                           tag, idd, IDD_PD_MAX));
        after_edge(ph);
        en = 1'b1; t0 = $realtime;
        run_sequence(t0, tag, settle);
    endtask

    // EN falls ph ns after an edge: every output low by the third edge, then (pd) the
    // power-down current.
    task automatic sleep(input string tag, input real ph, input bit pd = 1'b1);
        after_edge(ph);
        en = 1'b0;
        for (int e = 1; e <= SYNC_EDGES; e++) after_edge(1.0);  // the synchroniser (cycle check)
        after_edge(1.0);
        all_low($sformatf("%s: third edge after EN falls", tag));
        if (pd) power_down_current(tag);
    endtask

    // ---- the tests
    initial begin : main
        string tag;
        int    n_bias;
        bit    ready_seen;

        // reset: RST_N falls with the clock stopped; every output known and low at once.
        #5 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 sample_known("1 ns after RST_N falls, clock stopped");
        all_low("reset: 1 ns after RST_N falls, clock stopped");
        #94 clk_run = 1'b1;                     // first rising edge at 100 ns
        for (int e = 0; e < 10; e++) begin
            after_edge(1.0);
            all_low($sformatf("reset: edge %0d in reset", e + 1));
        end
        check(idd <= IDD_PD_MAX, $sformatf("reset: supply current %g A in reset, at most %g A", idd, IDD_PD_MAX));
        after_edge(5.0);
        rst_n = 1'b1;
        cycle_on = 1'b1;
        power_down_current("reset: released, EN low");
        tests_done++;

        // wake, at three phases of EN against the clock; each followed by the power-down.
        wake("wake, EN 7 ns after an edge", 7.0);   sleep("sleep after wake 1", 13.0); tests_done++;
        wake("wake, EN 10 ns after an edge", 10.0); sleep("sleep after wake 2", 7.0);  tests_done++;
        wake("wake, EN 13 ns after an edge", 13.0); sleep("sleep after wake 3", 10.0); tests_done++;

        // drop: EN high for k edges, k = 1 .. 22 (the enable edge to READY is 22 edges).
        for (int k = 1; k <= SYNC_EDGES + 1 + CLAMP_CYCLES + 1; k++) begin
            tag = $sformatf("drop after %0d edges", k);
            after_edge(7.0);
            en = 1'b1;
            ready_seen = 1'b0;
            for (int e = 0; e < k; e++) begin
                after_edge(1.0);
                if (ready === 1'b1) ready_seen = 1'b1;
            end
            #5 en = 1'b0;                           // 6 ns after the k-th edge
            for (int e = 1; e <= SYNC_EDGES; e++) begin
                after_edge(1.0);
                if (ready === 1'b1) ready_seen = 1'b1;
            end
            after_edge(1.0);
            all_low($sformatf("%s: third edge after EN falls", tag));
            check(ready_seen == (k >= CLAMP_CYCLES + 2),   // READY 22 edges after EN: k >= 20 reaches it
                  $sformatf("%s: READY seen=%b", tag, ready_seen));
            power_down_current(tag);
            wake({tag, ", then a whole wake to READY"}, 9.0, 1'b0);
            sleep({tag, ", sleep"}, 11.0, 1'b0);
            for (int e = 0; e < 3; e++) after_edge(1.0);   // EN low 6 edges before the next rise
            tests_done++;
        end

        // pulse: 5 ns between edges, then across one and two edges.
        after_edge(8.0);
        en = 1'b1; #5 en = 1'b0;                    // 8-13 ns after an edge
        for (int e = 0; e < 6; e++) begin
            after_edge(1.0);
            all_low($sformatf("pulse of 5 ns between edges: edge %0d", e + 1));
        end
        tests_done++;
        for (int m = 1; m <= 2; m++) begin
            tag = $sformatf("pulse across %0d edge(s)", m);
            after_edge(13.0);
            en = 1'b1;
            for (int e = 0; e < m; e++) after_edge(1.0);
            #4 en = 1'b0;                           // 5 ns after the last edge it spans
            n_bias = 0; ready_seen = 1'b0;
            for (int e = 0; e < 8; e++) begin
                after_edge(1.0);
                if (bias_en === 1'b1) n_bias++;
                if (ready === 1'b1) ready_seen = 1'b1;
            end
            check(n_bias == m, $sformatf("%s: BIAS_EN high at %0d edges, %0d expected", tag, n_bias, m));
            check(!ready_seen, $sformatf("%s: READY rose", tag));
            all_low({tag, ": after"});
            power_down_current(tag);
            tests_done++;
        end

        // rst_mid: RST_N low with EN high, in the synchroniser (after edge 1), in the clamp
        // (after edge 10) and with READY (after edge 30); released with EN still high.
        for (int i = 0; i < 3; i++) begin
            int at;
            real t0;
            at = (i == 0) ? 1 : (i == 1) ? 10 : 30;
            tag = $sformatf("reset %0d edges after EN", at);
            after_edge(7.0);
            en = 1'b1;
            for (int e = 0; e < at; e++) after_edge(1.0);
            #4 rst_n = 1'b0;                        // 5 ns after the edge
            #1 all_low({tag, ": 1 ns after RST_N falls"});
            for (int e = 0; e < 3; e++) begin
                after_edge(1.0);
                all_low($sformatf("%s: edge %0d in reset", tag, e + 1));
            end
            power_down_current({tag, ", in reset"});
            after_edge(6.0);
            rst_n = 1'b1; t0 = $realtime;
            run_sequence(t0, {tag, ": released with EN high"});
            sleep({tag, ", sleep"}, 12.0);
            tests_done++;
        end

        // vdd_ok: VDD_OK low with EN high, before EN rises (VDDD up first with EN high: held
        // 40 edges), in the clamp (after edge 10) and with READY (after edge 30); released with
        // EN still high.
        for (int i = 0; i < 3; i++) begin
            int at;
            real t0;
            at = (i == 0) ? 0 : (i == 1) ? 10 : 30;
            if (i == 0) tag = "VDD_OK low before EN rises";
            else tag = $sformatf("VDD_OK low %0d edges after EN", at);
            if (i == 0) begin
                after_edge(6.0);
                vdd_ok = 1'b0;
                #1 all_low({tag, ": 1 ns after VDD_OK falls"});
                after_edge(7.0);
                en = 1'b1;
            end else begin
                after_edge(7.0);
                en = 1'b1;
                for (int e = 0; e < at; e++) after_edge(1.0);
                #4 vdd_ok = 1'b0;                   // 5 ns after the edge
                #1 all_low({tag, ": 1 ns after VDD_OK falls"});
            end
            ready_seen = 1'b0;
            for (int e = 0; e < 40; e++) begin
                after_edge(1.0);
                if (ready === 1'b1) ready_seen = 1'b1;
                all_low($sformatf("%s: edge %0d with VDD_OK low, EN high", tag, e + 1));
            end
            check(!ready_seen, {tag, ": READY rose while VDD_OK was low"});
            check(idd <= IDD_PD_MAX, $sformatf("%s: supply current %g A with VDD_OK low, at most %g A",
                                               tag, idd, IDD_PD_MAX));
            after_edge(6.0);
            vdd_ok = 1'b1; t0 = $realtime;
            run_sequence(t0, {tag, ": released with EN high"});
            sleep({tag, ", sleep"}, 12.0);
            tests_done++;
        end

        // signal: LO on and a -39 dBm RF envelope (10 mV peak EMF) through a whole wake.
        lo_on = 1'b1; rf_re = 10e-3; rf_im = 4e-3;
        wake("wake with LO on and RF applied", 11.0);
        sleep("sleep with LO on and RF applied", 9.0);
        lo_on = 1'b0; rf_re = 0.0; rf_im = 0.0;
        tests_done++;

        cycle_on = 1'b0;
        check(tests_done == TESTS, $sformatf("%0d of %0d directed tests ran to their end", tests_done, TESTS));
        $display("seq_tb: %0d directed tests, %0d checks (%0d of them cycle checks), %0d output samples",
                 tests_done, checks, cycle_checks, samples);
        $display("seq_tb: largest |IFP - IFN| while CLAMP %0.3g mV (tolerance %0.3g mV)",
                 clamp_diff_max * 1e3, CLAMP_TOL * 1e3);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

    // Watchdog: the tests take about 140 us of simulated time; a bench stuck past 1 ms stops
    // with an error and prints no figure.
    initial begin
        #1_000_000;
        $fatal(1, "seq_tb: watchdog at %0.1f ns: the tests did not reach their end", $realtime);
    end
endmodule
