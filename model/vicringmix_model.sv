// vicringmix_model: real-number model of the vicringmix 77 GHz zero-IF down-converter, for
// simulation (Icarus, -g2012); never synthesised. The sequencer rtl/seq.sv runs inside.
//
// Signal path, each stage one line below (signal names as in the code):
//   e    = rf_re + j rf_im             RF: complex envelope about the LO of the source EMF, V peak
//   u    = H_rf(f) e                   rfbuf's tank into the ring: one complex pole, delta and B
//   u1   = u c(|u|; rf)                rfbuf's compression (AM-AM), EMF-referred
//   u2   = u1 c(|u1|; ring)            the ring's compression, EMF-referred
//   x    = G Re{u2}                    conversion: G sets gain_db at LO + 100 MHz (DSB: Re{})
//   xf   = H_if(f) x                   the IF pole (ring's IF impedance into ifamp's input caps)
//   y    = xf (1 + a3 xf^2 + a5 xf^4)  ifamp's compression, memoryless, output-referred
//   vd   = r y + offset + noise        bias state r (0..1); IFP = IFN while CLAMP is high
//   c(x) = 1 + alpha x^2 + beta x^4    alpha = -1/IP3^2, beta puts c(P1dB) at -1 dB; held at
//                                      its peak beyond the turning point (smooth limiter)
// The fit (benches/model.py, `make model`) writes a parameter file of "name = value" lines;
// PARAMS names it; "" keeps the defaults below. Defaults: the typical figures of the CI run of
// 2026-12-22 16:38-17:02 UTC ("CI" below: gain, noise, offset and power at tt, pd at ff_2v625_125C)
// and the block figures (poles, stage compressions, bias timing, IF common mode) of that run's
// model fit at tt_2v5_27C ("model fit, tt" below), whose own figures were gain 25.27 dB, NF
// 4.89 dB, offset 1.33 mV (sigma 3.48 mV, ifamp only), 31.4 mA on and 1.1 nA in power-down.
`timescale 1ns / 1ps
module vicringmix_model #(
    parameter string PARAMS = ""   // fitted parameter file ("name = value" lines); "" keeps the defaults
) (
    input  logic clk, rst_n, en,    // the macro's logic pins; rtl/seq.sv runs inside
    input  logic vdd_ok = 1'b1,     // VDD present (seq's VDD_OK: low holds it in reset); unconnected: VDD up
    input  real  rf_re, rf_im,      // RF: complex envelope about the LO of the differential source EMF, V peak (100 ohm source)
    input  logic lo_on,             // LO applied at 0 dBm (1) or held off (0)
    output real  ifp, ifn,          // IF pins, V, into 100 ohm diff || 0.3 pF a side
    output real  idd,               // VDD current, A, the IREF path included
    output logic bias_en, clamp, ready   // seq's outputs
);
    // ---- parameters (the fit overrides them) ----
    real gain_db        = 25.23;    // conversion gain at RF = LO + 100 MHz, dB (CI: gain bench, tt)
    real rf_delta_hz    = -0.784e9; // RF pole's centre above the LO, Hz (model fit, tt)
    real rf_bw_hz       = 6.36e9;   // RF pole's half bandwidth, Hz (model fit, tt)
    real if_fp_hz       = 544e6;    // IF pole, Hz (model fit, tt)
    real rf_iip3_dbm    = 5.86;     // rfbuf's input IP3, source dBm (model fit, tt)
    real rf_ip1db_dbm   = -5.95;    // rfbuf's input 1 dB point, source dBm (model fit, tt; fitted from levels up to -14 dBm)
    real ring_iip3_dbm  = -9.44;    // the ring's IP3, source-referred dBm (model fit, tt)
    real ring_ip1db_dbm = -19.08;   // the ring's 1 dB point, source-referred dBm (model fit, tt)
    real if_oip3_dbm    = 10.28;    // ifamp's output IP3 into 100 ohm, dBm (model fit, tt)
    real if_op1db_dbm   = 0.55;     // ifamp's output 1 dB point, dBm (model fit, tt)
    real nf_dsb_db      = 4.96;     // DSB noise figure at 100 MHz IF, dB (CI: noise bench, tt)
    real if_bw_hz       = 200e6;    // noise bandwidth: the IF band of the specification
    real offset_v       = 2.56e-3;  // IF differential DC offset, mean (CI: offset bench, 20 samples, tt)
    real offset_sigma_v = 4.19e-3;  // its sigma (CI: offset bench, 20 samples, tt)
    real idd_on_a       = 31.55e-3; // VDD current on, LO applied (CI: power bench, 78.9 mW at 2.5 V)
    real idd_bias_a     = 1.18e-3;  // part of it that flows once BIAS_EN is high, before the rails (model fit, tt)
    real idd_pd_a       = 1.72e-6;  // power-down current (CI: pd bench, ff_2v625_125C)
    real ifcm_on_v      = 1.325;    // IF common mode on, V (model fit, tt)
    real bias_delay_s   = 82.7e-9;  // BIAS_EN rise to the rails' start (model fit, tt)
    real bias_tau_s     = 10.7e-9;  // rails' rise time constant (model fit, tt)
    real bias_off_tau_s = 0.24e-9;  // rails' fall time constant (model fit, tt; resistive loads, no rail bypass)
    real noise_seed     = 1;        // seed of the noise samples
    real offset_draw    = 0;        // 0: the mean offset; n > 0: one mismatch draw with seed n

    localparam real DT = 0.01;      // model step, ns (10 ps: 100 steps in a 1 GHz IF period)
    localparam real KB = 1.380649e-23, T0 = 290.0, PI = 3.141592653589793;
    localparam real R_LOAD = 100.0; // IF load, differential

    seq u_seq (.clk(clk), .rst_n(rst_n), .en(en), .vdd_ok(vdd_ok), .bias_en(bias_en), .clamp(clamp), .ready(ready));

    // ---- derived coefficients ----
    real g_lin;                     // IF diff peak per V of EMF at LO + 100 MHz, before the pole norms
    real a_rf, b_rf, s_rf;          // rfbuf: alpha, beta, turning point
    real a_rg, b_rg, s_rg;          // ring
    real a3_if, a5_if, s_if;        // ifamp (instantaneous polynomial)
    real erf_re, erf_im, k0rf_re, k0rf_im, k1rf_re, k1rf_im;   // RF pole: E, k0, k1 (complex)
    real eif, k0if, k1if;           // IF pole
    real noise_sd, off;
    integer nseed, oseed;

    function automatic real vemf(input real p_dbm);   // EMF peak of P available from 100 ohm
        return $sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (p_dbm / 10.0));
    endfunction
    function automatic real vout(input real p_dbm);   // peak into the 100 ohm load
        return $sqrt(2.0 * R_LOAD * 1e-3 * 10.0 ** (p_dbm / 10.0));
    endfunction

    // the knee of x (1 + al x^2 + be x^4): least x where 1 + 3 al x^2 + 5 be x^4 = 0; where there
    // is none and be > 0, the gain's least value, at x^2 = -al / (2 be) (beyond it the polynomial
    // would expand); else 1e30
    function automatic real knee(input real al, input real be);
        real d, u1, u2;
        if (be == 0.0) return (al < 0.0) ? $sqrt(-1.0 / (3.0 * al)) : 1e30;
        d = 9.0 * al * al - 20.0 * be;
        if (d < 0.0) return (be > 0.0 && al < 0.0) ? $sqrt(-al / (2.0 * be)) : 1e30;
        u1 = (-3.0 * al - $sqrt(d)) / (10.0 * be);
        u2 = (-3.0 * al + $sqrt(d)) / (10.0 * be);
        if (u1 > 0.0 && (u2 <= 0.0 || u1 < u2)) return $sqrt(u1);
        if (u2 > 0.0) return $sqrt(u2);
        return 1e30;
    endfunction

    // c(x) = 1 + alpha x^2 + beta x^4 through IP3 and the 1 dB point (amplitudes)
    task automatic stage(input real ip3, input real p1, output real al, output real be);
        al = -1.0 / (ip3 * ip3);
        be = (10.0 ** (-1.0 / 20.0) - 1.0 + p1 * p1 / (ip3 * ip3)) / (p1 * p1 * p1 * p1);
    endtask

    function automatic real gainf(input real x, input real al, input real be, input real s);
        real xc, m;                  // envelope gain factor, limited beyond the knee
        xc = (x < s) ? x : s;
        m = xc * (1.0 + al * xc * xc + be * xc * xc * xc * xc);
        if (x <= 0.0) return 1.0;
        return (m > 0.0) ? m / x : 0.0;
    endfunction

    task automatic cdiv(input real ar, input real ai, input real br, input real bi,
                        output real qr, output real qi);   // q = a / b, complex
        qr = (ar * br + ai * bi) / (br * br + bi * bi);
        qi = (ai * br - ar * bi) / (br * br + bi * bi);
    endtask

    task automatic derive;
        real wb, wd, hn_rf, hn_if, dt_s, mag, ang, nr, ni, dr, di, f0, gc;
        dt_s = DT * 1e-9;
        f0 = 100e6;                  // the gain condition's IF
        // normalise both poles to unity at LO + 100 MHz, where gain_db is given
        hn_rf = 1.0 / $sqrt(1.0 + ((f0 - rf_delta_hz) / rf_bw_hz) ** 2);
        hn_if = 1.0 / $sqrt(1.0 + (f0 / if_fp_hz) ** 2);
        g_lin = 10.0 ** (gain_db / 20.0) / 2.0 / (hn_rf * hn_if);
        // RF pole p = -wB + j wdelta; y' = p y + wB x, exact for an input linear over each
        // step: y1 = E y0 + k0 x0 + k1 x1, E = e^{p h}, I0 = (E - 1)/p, I1 = (I0 - h)/(p h),
        // k1 = wB I1, k0 = wB (I0 - I1)
        wb = 2.0 * PI * rf_bw_hz;
        wd = 2.0 * PI * rf_delta_hz;
        mag = $exp(-wb * dt_s);
        ang = wd * dt_s;
        erf_re = mag * $cos(ang);
        erf_im = mag * $sin(ang);
        cdiv(erf_re - 1.0, erf_im, -wb, wd, nr, ni);            // I0
        cdiv(nr - dt_s, ni, -wb * dt_s, wd * dt_s, dr, di);     // I1
        k1rf_re = wb * dr; k1rf_im = wb * di;
        k0rf_re = wb * (nr - dr); k0rf_im = wb * (ni - di);
        // IF pole, the same with p = -wp, real
        eif = $exp(-2.0 * PI * if_fp_hz * dt_s);
        k1if = 1.0 - (1.0 - eif) / (2.0 * PI * if_fp_hz * dt_s);
        k0if = (1.0 - eif) - k1if;
        stage(vemf(rf_iip3_dbm), vemf(rf_ip1db_dbm), a_rf, b_rf);
        stage(vemf(ring_iip3_dbm), vemf(ring_ip1db_dbm), a_rg, b_rg);
        stage(vout(if_oip3_dbm), vout(if_op1db_dbm), a3_if, a5_if);
        // the single-tone describing function c(A) = 1 + alpha A^2 + beta A^4 of the
        // memoryless y = x (1 + a3 x^2 + a5 x^4) has a3 = 4/3 alpha, a5 = 8/5 beta
        a3_if = 4.0 / 3.0 * a3_if;
        a5_if = 8.0 / 5.0 * a5_if;
        s_rf = knee(a_rf, b_rf);
        s_rg = knee(a_rg, b_rg);
        s_if = knee(a3_if, a5_if);
        // output noise: DSB, N_out = F 2 k T0 G into the load; sampled at 2 B, held
        gc = 10.0 ** (gain_db / 10.0);
        noise_sd = $sqrt(10.0 ** (nf_dsb_db / 10.0) * 2.0 * KB * T0 * gc * R_LOAD * if_bw_hz);
        nseed = $rtoi(noise_seed);
        oseed = $rtoi(offset_draw);
        off = offset_v;
        if (oseed > 0) off = offset_v + offset_sigma_v * $dist_normal(oseed, 0, 1000000) / 1.0e6;
    endtask

    task automatic read_params(input string path);
        integer fd, n;
        string line, key;
        real val;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "vicringmix_model: cannot open the parameter file %s", path);
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n <= 0 || line.len() <= 1 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s = %f", key, val) != 2)
                $fatal(1, "vicringmix_model: unparsed line in %s: %s", path, line);
            // (Icarus 13 cannot take a case on a string: an if chain)
            if (key == "gain_db") gain_db = val;
            else if (key == "rf_delta_hz") rf_delta_hz = val;
            else if (key == "rf_bw_hz") rf_bw_hz = val;
            else if (key == "if_fp_hz") if_fp_hz = val;
            else if (key == "rf_iip3_dbm") rf_iip3_dbm = val;
            else if (key == "rf_ip1db_dbm") rf_ip1db_dbm = val;
            else if (key == "ring_iip3_dbm") ring_iip3_dbm = val;
            else if (key == "ring_ip1db_dbm") ring_ip1db_dbm = val;
            else if (key == "if_oip3_dbm") if_oip3_dbm = val;
            else if (key == "if_op1db_dbm") if_op1db_dbm = val;
            else if (key == "nf_dsb_db") nf_dsb_db = val;
            else if (key == "if_bw_hz") if_bw_hz = val;
            else if (key == "offset_v") offset_v = val;
            else if (key == "offset_sigma_v") offset_sigma_v = val;
            else if (key == "idd_on_a") idd_on_a = val;
            else if (key == "idd_bias_a") idd_bias_a = val;
            else if (key == "idd_pd_a") idd_pd_a = val;
            else if (key == "ifcm_on_v") ifcm_on_v = val;
            else if (key == "bias_delay_s") bias_delay_s = val;
            else if (key == "bias_tau_s") bias_tau_s = val;
            else if (key == "bias_off_tau_s") bias_off_tau_s = val;
            else if (key == "noise_seed") noise_seed = val;
            else if (key == "offset_draw") offset_draw = val;
            else $fatal(1, "vicringmix_model: unknown parameter %s in %s", key, path);
        end
        $fclose(fd);
    endtask

    initial begin
        if (PARAMS != "") read_params(PARAMS);
        derive();
    end

    // ---- state, one step every DT ----
    real e_re = 0, e_im = 0;        // last input sample
    real u_re = 0, u_im = 0;        // RF pole's state
    real xf = 0, x_last = 0;        // IF pole's state, its last input
    real r = 0;                     // rail state: 0 power-down .. 1 on
    real t_bias = -1.0;             // time BIAS_EN rose, ns (-1: low)
    real nz = 0, t_noise = 0;       // held noise sample and its time
    real ifcm = 0, vd = 0;

    initial begin
        ifp = 0; ifn = 0; idd = idd_pd_a;
    end

    always @(posedge bias_en) t_bias = $realtime;
    always @(negedge bias_en) t_bias = -1.0;

    always #(DT) begin : step
        real mr, mi, m, c1, c2, x, y, target, tau, a;
        // RF pole, the input linear between samples
        mr = erf_re * u_re - erf_im * u_im + k0rf_re * e_re - k0rf_im * e_im + k1rf_re * rf_re - k1rf_im * rf_im;
        mi = erf_re * u_im + erf_im * u_re + k0rf_re * e_im + k0rf_im * e_re + k1rf_re * rf_im + k1rf_im * rf_re;
        u_re = mr;
        u_im = mi;
        e_re = rf_re;
        e_im = rf_im;
        // rfbuf's and the ring's compression on the envelope's magnitude
        m = $sqrt(u_re * u_re + u_im * u_im);
        c1 = gainf(m, a_rf, b_rf, s_rf);
        c2 = gainf(m * c1, a_rg, b_rg, s_rg);
        // conversion (LO off: no conversion), the IF pole, ifamp's compression
        x = lo_on ? g_lin * c1 * c2 * u_re : 0.0;
        xf = eif * xf + k0if * x_last + k1if * x;
        x_last = x;
        y = (xf > s_if) ? s_if : ((xf < -s_if) ? -s_if : xf);
        y = y * (1.0 + a3_if * y * y + a5_if * y * y * y * y);
        // bias state: rails start bias_delay after BIAS_EN and rise with bias_tau; fall with bias_off_tau
        target = (t_bias >= 0.0 && $realtime - t_bias >= bias_delay_s * 1e9) ? 1.0 : 0.0;
        tau = (target > r) ? bias_tau_s : bias_off_tau_s;
        a = $exp(-DT * 1e-9 / tau);
        r = target + (r - target) * a;
        // noise samples at twice the IF bandwidth
        if ($realtime - t_noise >= 1e9 / (2.0 * if_bw_hz)) begin
            nz = noise_sd * $dist_normal(nseed, 0, 1000000) / 1.0e6;
            t_noise = $realtime;
        end
        vd = clamp ? 0.0 : r * (y + off + nz);
        ifcm = r * ifcm_on_v;
        ifp = ifcm + vd / 2.0;
        ifn = ifcm - vd / 2.0;
        idd = bias_en ? idd_bias_a + (idd_on_a - idd_bias_a) * r : idd_pd_a + (idd_on_a - idd_pd_a) * r;
    end
endmodule
