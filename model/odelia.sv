// ODELIA as a real-number model: the loop of "Design of a CMOS instrumentation amplifier with
// programmable power consumption and noise", section 3.2, one equation a block, stepped at STEP.
// The block figures come from one file per corner (+odelia_params=FILE), which the model bench
// writes from the block benches at that corner; a missing, unknown, repeated or unreadable entry
// stops the run.
`timescale 1ns / 1ps

module odelia #(
    parameter bit  SWAP = 1,         // 1: port swapping; 0: classic chopping, for comparison
    parameter real STEP = 100e-9     // s: 200 steps a period; the RC nodes are exact at any step
) (
    input  real  inp, inn,           // the sensor's open-circuit voltages; rs and c_pin are parameters
    output real  outp, outn,
    input  real  vcm,
    input  real  ibias,
    input  logic clk,
    input  logic pwr0, pwr1,         // the preamplifier's setting: k = 2 - pwr0 + 2 pwr1 units on
    input  real  vdd, vddc, vss
);
    localparam real PI = 3.14159265358979;
    localparam int  NP = 29;
    string names [NP] = '{
        "rs", "c_pin", "c_in_a", "c_in_b", "r_tap", "c_tap", "beta", "a_a", "a_b",
        "a_a_lp", "a_b_lp", "a_a_ln", "a_b_ln", "a_a_k3", "a_b_k3", "gm1", "rout1", "rout1_fs", "v1_fs", "c1", "v1_range", "gm2", "rout2", "c2", "v2_bottom", "v2_top",
        "gbw", "vo_bottom", "vo_top"};

    real value [NP];

    // sensor and pins, preamp ports, divider taps
    real rs, c_pin, c_in_a, c_in_b, r_tap, c_tap, beta;
    // preamplifier gains of ports A and B, by setting: default, lp, ln, k3
    real gain_a [4], gain_b [4], a_a, a_b;
    // integrators and buffers
    real gm1, rout1, rout1_fs, v1_fs, k1, c1, v1_range, gm2, rout2, c2, v2_bottom, v2_top, gbw, vo_bottom, vo_top;

    // state: sensor pins, preamp ports, taps on fbmod's side, C1, C2, outputs
    real pin_p, pin_n, ap, an, bp, bn, tap_p, tap_n, c1p, c1n, c2p, c2n, op, on;
    real h = STEP;
    bit  ready = 0, warned = 0;

    assign outp = op;
    assign outn = on;

    function automatic real get(input string name);
        for (int k = 0; k < NP; k++)
            if (names[k] == name) return value[k];
        $fatal(1, "odelia: no parameter %s", name);
    endfunction

    initial begin : read_params
        string file, line, name, rest;
        int fd, n, k, lineno, found;
        real v;
        bit seen [NP];
        if (!$value$plusargs("odelia_params=%s", file)) $fatal(1, "odelia: no +odelia_params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "odelia: cannot read %s", file);
        for (k = 0; k < NP; k++) seen[k] = 0;
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            n = $sscanf(line, "%s %f %s", name, v, rest);
            if (n < 1) continue;
            if (name.substr(0, 0) == "#") continue;
            if (n != 2 || !(v - v == 0.0)) $fatal(1, "odelia: %s line %0d is not 'name number'", file, lineno);
            found = -1;
            for (k = 0; k < NP; k++) if (names[k] == name) found = k;
            if (found < 0) $fatal(1, "odelia: %s line %0d: unknown parameter %s", file, lineno, name);
            if (seen[found]) $fatal(1, "odelia: %s line %0d: %s given twice", file, lineno, name);
            seen[found] = 1;
            value[found] = v;
        end
        $fclose(fd);
        for (k = 0; k < NP; k++) begin
            if (!seen[k]) $fatal(1, "odelia: %s lacks %s", file, names[k]);
            if (!(value[k] > 0.0))
                $fatal(1, "odelia: %s: %s = %g is not positive", file, names[k], value[k]);
        end
        rs = get("rs");       c_pin = get("c_pin"); c_in_a = get("c_in_a"); c_in_b = get("c_in_b");
        r_tap = get("r_tap"); c_tap = get("c_tap"); beta = get("beta");
        gain_a[0] = get("a_a");    gain_b[0] = get("a_b");
        gain_a[1] = get("a_a_lp"); gain_b[1] = get("a_b_lp");
        gain_a[2] = get("a_a_ln"); gain_b[2] = get("a_b_ln");
        gain_a[3] = get("a_a_k3"); gain_b[3] = get("a_b_k3");
        gm1 = get("gm1");     rout1 = get("rout1"); c1 = get("c1");         v1_range = get("v1_range");
        rout1_fs = get("rout1_fs");                 v1_fs = get("v1_fs");
        gm2 = get("gm2");     rout2 = get("rout2"); c2 = get("c2");
        v2_bottom = get("v2_bottom");               v2_top = get("v2_top");
        gbw = get("gbw");     vo_bottom = get("vo_bottom");                 vo_top = get("vo_top");
        if (beta >= 1.0) $fatal(1, "odelia: %s: beta = %g", file, beta);
        ready = 1;
    end

    // supplies, bias and settings pins, as the block figures were measured
    always @(pwr0, pwr1)
        if (ready && (pwr0 !== 1'b0 && pwr0 !== 1'b1 || pwr1 !== 1'b0 && pwr1 !== 1'b1))
            $warning("odelia: pwr0 %b, pwr1 %b: an unknown pin is taken as 0", pwr0, pwr1);
    always @(vdd, vddc, ibias)
        if (!warned && (vdd < 3.0 || vdd > 3.6 || vddc < 1.08 || vddc > 1.32 || !(ibias > 0.0))) begin
            $warning("odelia: vdd %g V, vddc %g V, ibias %g A: the block figures hold at 3.0-3.6 V, 1.08-1.32 V, 1 uA",
                     vdd, vddc, ibias);
            warned = 1;
        end

    // a port on a pin or a tap through its closed switch (r_on << rs, r_tap) makes one node: charge
    // is shared as the switch closes, then a step takes the factor k = exp(-h / tau) off the node's
    // distance to its source e, tau = r (cx + cy). The preamplifier sees the port's mean over the
    // step, m = (1 - k) tau / h of that distance, so the charge taken from the source is exact at
    // any step.
`define ODELIA_CONNECT(x, y, ym, cx, cy, e, k, m) \
    begin v = ((cx) * x + (cy) * y) / ((cx) + (cy)); ym = (e) + (v - (e)) * (m); \
          v = (e) + (v - (e)) * (k); x = v; y = v; end
`define ODELIA_CLAMP(x, lo, hi) x = x < (lo) ? (lo) : x > (hi) ? (hi) : x

    real k_sa, k_sb, k_ta, k_tb, m_sa, m_sb, m_ta, m_tb, k_o, v, tp, tn, vpre, i1;
    real ap_m, an_m, bp_m, bn_m;
    bit  p1;
    bit  [1:0] setting;

    // the step at (k + 1/2) h carries the state over [k h, (k + 1) h]; the clock's edges fall on
    // that grid, so each step lies in one phase
    initial begin
        wait (ready);
        k_sa = $exp(-h / (rs * (c_pin + c_in_a)));    m_sa = (1.0 - k_sa) * rs * (c_pin + c_in_a) / h;
        k_sb = $exp(-h / (rs * (c_pin + c_in_b)));    m_sb = (1.0 - k_sb) * rs * (c_pin + c_in_b) / h;
        k_ta = $exp(-h / (r_tap * (c_tap + c_in_a))); m_ta = (1.0 - k_ta) * r_tap * (c_tap + c_in_a) / h;
        k_tb = $exp(-h / (r_tap * (c_tap + c_in_b))); m_tb = (1.0 - k_tb) * r_tap * (c_tap + c_in_b) / h;
        k_o = 1.0 - $exp(-2.0 * PI * gbw * h);
        k1 = (rout1 / rout1_fs - 1.0) / (v1_fs * v1_fs);
        #(STEP * 0.5e9);
        // every node starts at vcm: C1 and C2 at the common mode, as at power-up
        pin_p = vcm; pin_n = vcm; ap = vcm; an = vcm; bp = vcm; bn = vcm; tap_p = vcm; tap_n = vcm;
        c1p = vcm; c1n = vcm; c2p = vcm; c2n = vcm; op = vcm; on = vcm;
        forever begin
            p1 = (clk === 1'b1);
            setting = {pwr1 === 1'b1, pwr0 === 1'b1};
            a_a = gain_a[setting];
            a_b = gain_b[setting];

            // divider: each tap at beta of its output's distance from vcm, static across the phases
            tp = vcm + beta * (op - vcm);
            tn = vcm + beta * (on - vcm);

            // input and feedback modulators (README's phase table): p1 port A on the sensor and
            // port B on the taps (fbn, fbp); p2 the other way round, both turned over, so that each
            // port keeps its sign across the swap
            if (p1) begin
                `ODELIA_CONNECT(pin_p, ap, ap_m, c_pin, c_in_a, inp, k_sa, m_sa)
                `ODELIA_CONNECT(pin_n, an, an_m, c_pin, c_in_a, inn, k_sa, m_sa)
                `ODELIA_CONNECT(tap_n, bp, bp_m, c_tap, c_in_b, tn, k_tb, m_tb)
                `ODELIA_CONNECT(tap_p, bn, bn_m, c_tap, c_in_b, tp, k_tb, m_tb)
            end else if (SWAP) begin
                `ODELIA_CONNECT(tap_p, ap, ap_m, c_tap, c_in_a, tp, k_ta, m_ta)
                `ODELIA_CONNECT(tap_n, an, an_m, c_tap, c_in_a, tn, k_ta, m_ta)
                `ODELIA_CONNECT(pin_n, bp, bp_m, c_pin, c_in_b, inn, k_sb, m_sb)
                `ODELIA_CONNECT(pin_p, bn, bn_m, c_pin, c_in_b, inp, k_sb, m_sb)
            end else begin
                // classic chopping: port A stays on the sensor and port B on the taps, both turned over
                `ODELIA_CONNECT(pin_n, ap, ap_m, c_pin, c_in_a, inn, k_sa, m_sa)
                `ODELIA_CONNECT(pin_p, an, an_m, c_pin, c_in_a, inp, k_sa, m_sa)
                `ODELIA_CONNECT(tap_p, bp, bp_m, c_tap, c_in_b, tp, k_tb, m_tb)
                `ODELIA_CONNECT(tap_n, bn, bn_m, c_tap, c_in_b, tn, k_tb, m_tb)
            end

            // preamplifier: v(pop, pon) = A (v(ap) - v(an)) + A (v(bp) - v(bn))
            vpre = a_a * (ap_m - an_m) + a_b * (bp_m - bn_m);

            // Gm1 and its demodulator (straight in p1, crossed in p2) onto C1 per side; its output
            // conductance grows with the swing v from vcm as (1 + k1 v^2) / rout1, through rout1_fs
            // at v1_fs, so a side leaks (v + k1 v^3 / 3) / rout1; the CMFB holds the common mode at
            // vcm; range vcm +- v1_range
            i1 = (p1 ? 1.0 : -1.0) * gm1 * vpre;
            v = c1p - vcm;
            c1p = c1p + h * ( i1 - (v + k1 * v * v * v / 3.0) / rout1) / c1;
            v = c1n - vcm;
            c1n = c1n + h * (-i1 - (v + k1 * v * v * v / 3.0) / rout1) / c1;
            `ODELIA_CLAMP(c1p, vcm - v1_range, vcm + v1_range);
            `ODELIA_CLAMP(c1n, vcm - v1_range, vcm + v1_range);

            // Gm2 per side, c1p against outp onto C2: gm2 is one output's current per volt of
            // (c1p - c1n) - (outp - outn), and each side's pair sees half of that, so a side gives
            // 2 gm2 per volt of its own
            c2p = c2p + h * (2.0 * gm2 * (c1p - op) - (c2p - vcm) / rout2) / c2;
            c2n = c2n + h * (2.0 * gm2 * (c1n - on) - (c2n - vcm) / rout2) / c2;
            `ODELIA_CLAMP(c2p, vss + v2_bottom, vdd - v2_top);
            `ODELIA_CLAMP(c2n, vss + v2_bottom, vdd - v2_top);

            // unity-gain buffers: one pole at gbw, and their swing
            op = op + (c2p - op) * k_o;
            on = on + (c2n - on) * k_o;
            `ODELIA_CLAMP(op, vss + vo_bottom, vdd - vo_top);
            `ODELIA_CLAMP(on, vss + vo_bottom, vdd - vo_top);

            #(STEP * 1e9);
        end
    end
`undef ODELIA_CONNECT
`undef ODELIA_CLAMP
endmodule
