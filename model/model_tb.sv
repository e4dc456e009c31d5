// model_tb: runs vicringmix_model for the model bench and the two-tone record.
// Wakes the macro (RST_N released at 25 ns, EN at 50 ns, 50 MHz clock), waits for READY and
// 100 ns more, then drives one or two RF tones (offsets from the LO, source dBm available)
// and reads the IF differential voltage over a window of whole periods by correlation.
// Plusargs: +f1=HZ +p1=DBM [+f2=HZ +p2=DBM] [+window=NS, default 1000] [+wave=FILE]
// Prints "name = value" lines: a_f1, a_f2, a_im3lo, a_im3hi, a_quiet (V peak at f1, f2,
// 2 f1 - f2, 2 f2 - f1, and midway between the tones, where only noise lies), dc_v, ifcm_v, idd_on_a, idd_pd_a, ready_ns; with +wave, the window's samples.
`timescale 1ns / 1ps
// The parameter file is the macro MODEL_PARAMS (iverilog -DMODEL_PARAMS='"FILE"'): Icarus 13
// does not bind a string parameter of an instance to another parameter, only to a literal.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif
module model_tb;
    localparam real DT = 0.01;       // ns, the model's step; the bench samples half a step after it
    localparam real PI = 3.141592653589793;

    logic clk = 0, rst_n = 0, en = 0, lo_on = 1;
    real rf_re = 0, rf_im = 0;
    real ifp, ifn, idd;
    logic bias_en, clamp, ready;

    vicringmix_model #(.PARAMS(`MODEL_PARAMS)) dut (.clk(clk), .rst_n(rst_n), .en(en), .rf_re(rf_re),
        .rf_im(rf_im), .lo_on(lo_on), .ifp(ifp), .ifn(ifn), .idd(idd), .bias_en(bias_en),
        .clamp(clamp), .ready(ready));

    always #10 clk = ~clk;           // 50 MHz

    real f1 = 100e6, f2 = 0, p1 = -40, p2 = -200, window = 1000;
    real a1, a2;                     // tone EMF amplitudes, V peak differential
    real t_on = 1e30, t_end = 1e30;  // measuring window, ns
    real fr[5];                      // f1, f2, 2 f1 - f2, 2 f2 - f1, (f1 + f2)/2 (no tone: the noise)
    real sc[5], ss[5];
    real sdc = 0, scm = 0, sidd = 0, idd_pd = 0, t_ready = 0;
    integer n = 0, fd = 0, k;
    string wave;

    function automatic real vemf(input real p_dbm);
        return $sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (p_dbm / 10.0));
    endfunction

    initial begin
        void'($value$plusargs("f1=%f", f1));
        void'($value$plusargs("f2=%f", f2));
        void'($value$plusargs("p1=%f", p1));
        void'($value$plusargs("p2=%f", p2));
        void'($value$plusargs("window=%f", window));
        if ($value$plusargs("wave=%s", wave)) fd = $fopen(wave, "w");
        a1 = vemf(p1);
        a2 = (f2 != 0) ? vemf(p2) : 0.0;
        fr[0] = f1; fr[1] = f2; fr[2] = 2 * f1 - f2; fr[3] = 2 * f2 - f1; fr[4] = (f1 + f2) / 2;
        for (k = 0; k < 5; k++) begin sc[k] = 0; ss[k] = 0; end
        #25 rst_n = 1;
        #20 idd_pd = idd;
        #5 en = 1;
        @(posedge ready) t_ready = $realtime - 50.0;
        #100 t_on = $realtime;
        t_end = t_on + window;
        #(window + 1);
        if (n == 0) $fatal(1, "model_tb: no sample in the window");
        $display("a_f1 = %.9g", 2.0 * $sqrt(sc[0] ** 2 + ss[0] ** 2) / n);
        if (f2 != 0) begin
            $display("a_f2 = %.9g", 2.0 * $sqrt(sc[1] ** 2 + ss[1] ** 2) / n);
            $display("a_im3lo = %.9g", 2.0 * $sqrt(sc[2] ** 2 + ss[2] ** 2) / n);
            $display("a_im3hi = %.9g", 2.0 * $sqrt(sc[3] ** 2 + ss[3] ** 2) / n);
            $display("a_quiet = %.9g", 2.0 * $sqrt(sc[4] ** 2 + ss[4] ** 2) / n);
        end
        $display("dc_v = %.9g", sdc / n);
        $display("ifcm_v = %.9g", scm / n);
        $display("idd_on_a = %.9g", sidd / n);
        $display("idd_pd_a = %.9g", idd_pd);
        $display("ready_ns = %.6g", t_ready);
        if (fd != 0) $fclose(fd);
        $finish;
    end

    // RF drive and IF reading, half a model step after each model step
    initial begin
        #(DT / 2);
        forever begin
            real t, vd, w;
            t = $realtime * 1e-9;
            rf_re = a1 * $cos(2 * PI * f1 * t) + a2 * $cos(2 * PI * f2 * t);
            rf_im = a1 * $sin(2 * PI * f1 * t) + a2 * $sin(2 * PI * f2 * t);
            if ($realtime >= t_on && $realtime < t_end) begin
                vd = ifp - ifn;
                for (k = 0; k < 5; k++) begin
                    w = 2 * PI * fr[k] * t;
                    sc[k] += vd * $cos(w);
                    ss[k] += vd * $sin(w);
                end
                sdc += vd;
                scm += (ifp + ifn) / 2;
                sidd += idd;
                n++;
                if (fd != 0) $fwrite(fd, "%.6f %.9g\n", $realtime, vd);
            end
            #(DT);
        end
    end
endmodule
