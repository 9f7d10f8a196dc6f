// Continuous-time model of the jasper-biquad filter and its oscillation test mode.

`include "constants.vams"
`include "disciplines.vams"

module jb_biquad_model(inp, inn, outp, outn, test, qt, osc, vdd, vss);
    inout inp, inn, outp, outn, test, qt, osc, vdd, vss;
    electrical inp, inn, outp, outn, test, qt, osc, vdd, vss;

    electrical vg1p, vg1n, out1p, out1n, vg2p, vg2n;
    electrical rqp, rqn, limp, limn;
    electrical lag1p, lag1n, lag2p, lag2n;
    electrical pole1_1, pole2_1, pole1_2, pole2_2;

    // Defaults are the drawn sizes and design values, and the model bench fits every parameter
    // except the comparator's and test_vs at each corner.

    // PASSIVES
    parameter real r1 = 20e3 from (0:inf);
    parameter real r2 = 20e3 from (0:inf);
    parameter real r3 = 20e3 from (0:inf);
    parameter real rq = 14e3 from (0:inf);     // seven of the ten R units
    parameter real rx = 140e3 from (0:inf);    // 10 rq, crossed
    parameter real ry = 28e3 from (0:inf);     // 2 rq, crossed, setting 2
    parameter real rx2 = 20e3 from (0:inf);    // R, crossed at VG2, setting 2
    parameter real rl = 10e3 from (0:inf);     // R/2, second limiter's series resistor
    parameter real c1 = 8e-12 from (0:inf);
    parameter real c2 = 8e-12 from (0:inf);
    parameter real cvg = 50e-15 from [0:inf);  // each of VG1P and VG1N, wire estimate alone
    parameter real cvg_2 = 50e-15 from [0:inf);

    // SWITCHES, ON-RESISTANCE AT THE VIRTUAL-GROUND END
    parameter real rsw = 100 from [0:inf);     // replicas in the R1, R2 and R3 branches
    parameter real rsw_q = 70 from (0:inf);    // a node of its own, so never zero
    parameter real rsw_x = 420 from [0:inf);
    parameter real rsw_y = 100 from [0:inf);   // from RY's end to RQ's, setting 2
    parameter real rsw_x2 = 400 from [0:inf);

    // OTAS, LOADED AS IN THE FILTER
    parameter real a0_1 = 3162 from (1:inf);
    parameter real gbw_1 = 90e6 from (0:inf);
    parameter real fp2_1 = 156e6 from (0:inf);
    parameter real a0_2 = 3162 from (1:inf);
    parameter real gbw_2 = 90e6 from (0:inf);
    parameter real fp2_2 = 156e6 from (0:inf);
    parameter real vcm = 0.9;

    // LIMITER, EACH SIDE FROM OUT1 TO VG1
    // lim_vh and lim_vl are pinch-off voltages, so the defaults put the replicas' 1 uA at VDD/12.
    parameter real lim_ip = 2e-6 from (0:inf);
    parameter real lim_vh = 0.15;              // above vcm
    parameter real lim_np = 1.3 from (0:inf);
    parameter real lim_in = 2e-6 from (0:inf);
    parameter real lim_vl = -0.15;             // below vcm
    parameter real lim_nn = 1.3 from (0:inf);
    parameter real lim_tau = 0 from [0:inf);   // lag of the current at VG1, fitted from a sine drive

    // SECOND LIMITER, SETTING 2, EACH SIDE FROM OUT2 THROUGH RL TO VG2
    parameter real lim2_ip = 2e-6 from (0:inf);
    parameter real lim2_vh = 0.15;
    parameter real lim2_np = 1.3 from (0:inf);
    parameter real lim2_in = 2e-6 from (0:inf);
    parameter real lim2_vl = -0.15;
    parameter real lim2_nn = 1.3 from (0:inf);
    parameter real lim2_tau = 0 from [0:inf);

    // COMPARATOR AND TEST INPUT
    parameter real cmp_vos = 0;
    parameter real cmp_vs = 1e-3 from (0:inf);
    parameter real cmp_rout = 100 from (0:inf);
    parameter real test_vs = 0.02 from (0:inf);

    real supply, test_on, qt_on, setting_1, setting_2;
    real gq, gx, gy, gx2;
    real error_1, error_2;
    real limit_p, limit_n, limit2_p, limit2_n;
    real decision;

    // EKV interpolation, exponential below the knee and square law above it
    analog function real ekv;
        input x;
        real x, half;
        begin
            half = x / 2;
            if (half > 40)
                ekv = half * half;
            else
                ekv = pow(ln(1 + exp(half)), 2);
        end
    endfunction

    // Common-gate pair, the PMOS conducting above the high knee and the NMOS below the low one
    analog function real limiter;
        input vout, vground, ref, ip, vh, np, in, vl, nn, vt;
        real vout, vground, ref, ip, vh, np, in, vl, nn, vt;
        begin
            limiter = ip * (ekv((vout - ref - vh) / (np * vt)) - ekv((vground - ref - vh) / (np * vt)))
                    - in * (ekv((ref + vl - vout) / (nn * vt)) - ekv((ref + vl - vground) / (nn * vt)));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        test_on = 1 / (1 + limexp(-(V(test, vss) - supply / 2) / test_vs));
        qt_on = 1 / (1 + limexp(-(V(qt, vss) - supply / 2) / test_vs));
        setting_2 = test_on * qt_on;
        setting_1 = test_on - setting_2;

        // INPUT AND FEEDBACK BRANCHES
        // R1 opens in both test settings, so the oscillation does not depend on the input.
        I(inp, vg1p) <+ (1 - test_on) * V(inp, vg1p) / (r1 + rsw);
        I(inn, vg1n) <+ (1 - test_on) * V(inn, vg1n) / (r1 + rsw);
        I(outn, vg1p) <+ V(outn, vg1p) / (r2 + rsw);
        I(outp, vg1n) <+ V(outp, vg1n) / (r2 + rsw);
        I(out1p, vg2p) <+ V(out1p, vg2p) / (r3 + rsw);
        I(out1n, vg2n) <+ V(out1n, vg2n) / (r3 + rsw);

        // DAMPING, SWITCHED IN FILTER MODE AND SETTING 2
        // RY meets RQ at RQ's end, so both currents cross the one damping switch.
        I(out1p, rqp) <+ V(out1p, rqp) / rq;
        I(out1n, rqn) <+ V(out1n, rqn) / rq;
        gq = (1 - setting_1) / rsw_q;
        I(rqp, vg1p) <+ gq * V(rqp, vg1p);
        I(rqn, vg1n) <+ gq * V(rqn, vg1n);

        // CROSSED DAMPING, SETTING 2
        gy = setting_2 / (ry + rsw_y);
        I(out1n, rqp) <+ gy * V(out1n, rqp);
        I(out1p, rqn) <+ gy * V(out1p, rqn);

        // CROSSED RESISTORS, RX IN SETTING 1 AND RX2 IN SETTING 2
        gx = setting_1 / (rx + rsw_x);
        I(out1n, vg1p) <+ gx * V(out1n, vg1p);
        I(out1p, vg1n) <+ gx * V(out1p, vg1n);
        gx2 = setting_2 / (rx2 + rsw_x2);
        I(outn, vg2p) <+ gx2 * V(outn, vg2p);
        I(outp, vg2n) <+ gx2 * V(outp, vg2n);

        // INTEGRATING AND VIRTUAL-GROUND CAPACITORS
        I(vg1p, out1p) <+ c1 * ddt(V(vg1p, out1p));
        I(vg1n, out1n) <+ c1 * ddt(V(vg1n, out1n));
        I(vg2p, outp) <+ c2 * ddt(V(vg2p, outp));
        I(vg2n, outn) <+ c2 * ddt(V(vg2n, outn));
        I(vg1p, vss) <+ cvg * ddt(V(vg1p, vss));
        I(vg1n, vss) <+ cvg * ddt(V(vg1n, vss));
        I(vg2p, vss) <+ cvg_2 * ddt(V(vg2p, vss));
        I(vg2n, vss) <+ cvg_2 * ddt(V(vg2n, vss));

        // LIMITERS
        limit_p = setting_1 * limiter(V(out1p, vss), V(vg1p, vss), vcm, lim_ip, lim_vh, lim_np,
                                    lim_in, lim_vl, lim_nn, $vt);
        limit_n = setting_1 * limiter(V(out1n, vss), V(vg1n, vss), vcm, lim_ip, lim_vh, lim_np,
                                    lim_in, lim_vl, lim_nn, $vt);
        // The limiters' internal nodes slew as they turn on, so their currents lag; each lag node
        // carries its current in units of 10 uA per volt.
        I(lag1p) <+ V(lag1p) - 1e5 * limit_p + lim_tau * ddt(V(lag1p));
        I(lag1n) <+ V(lag1n) - 1e5 * limit_n + lim_tau * ddt(V(lag1n));
        I(out1p, vg1p) <+ 1e-5 * V(lag1p);
        I(out1n, vg1n) <+ 1e-5 * V(lag1n);
        I(outp, limp) <+ V(outp, limp) / rl;
        I(outn, limn) <+ V(outn, limn) / rl;
        limit2_p = setting_2 * limiter(V(limp, vss), V(vg2p, vss), vcm, lim2_ip, lim2_vh, lim2_np,
                                       lim2_in, lim2_vl, lim2_nn, $vt);
        limit2_n = setting_2 * limiter(V(limn, vss), V(vg2n, vss), vcm, lim2_ip, lim2_vh, lim2_np,
                                       lim2_in, lim2_vl, lim2_nn, $vt);
        I(lag2p) <+ V(lag2p) - 1e5 * limit2_p + lim2_tau * ddt(V(lag2p));
        I(lag2n) <+ V(lag2n) - 1e5 * limit2_n + lim2_tau * ddt(V(lag2n));
        I(limp, vg2p) <+ 1e-5 * V(lag2p);
        I(limn, vg2n) <+ 1e-5 * V(lag2n);

        // OTAS, TWO POLES EACH
        // The state nodes carry the differential output in volts, so they are scaled by a
        // conductance of 1 mS to keep their currents near the circuit's.
        error_1 = V(vg1n, vg1p);
        I(pole1_1) <+ 1e-3 * (V(pole1_1) - a0_1 * error_1);
        I(pole1_1) <+ 1e-3 * ddt(V(pole1_1)) * a0_1 / (`M_TWO_PI * gbw_1);
        I(pole2_1) <+ 1e-3 * (V(pole2_1) - V(pole1_1));
        I(pole2_1) <+ 1e-3 * ddt(V(pole2_1)) / (`M_TWO_PI * fp2_1);
        V(out1p, vss) <+ vcm + V(pole2_1) / 2;
        V(out1n, vss) <+ vcm - V(pole2_1) / 2;

        error_2 = V(vg2n, vg2p);
        I(pole1_2) <+ 1e-3 * (V(pole1_2) - a0_2 * error_2);
        I(pole1_2) <+ 1e-3 * ddt(V(pole1_2)) * a0_2 / (`M_TWO_PI * gbw_2);
        I(pole2_2) <+ 1e-3 * (V(pole2_2) - V(pole1_2));
        I(pole2_2) <+ 1e-3 * ddt(V(pole2_2)) / (`M_TWO_PI * fp2_2);
        V(outp, vss) <+ vcm + V(pole2_2) / 2;
        V(outn, vss) <+ vcm - V(pole2_2) / 2;

        // COMPARATOR
        decision = 0.5 * (1 + tanh((V(outp, outn) - cmp_vos) / cmp_vs));
        I(osc, vss) <+ (V(osc, vss) - test_on * supply * decision) / cmp_rout;
    end
endmodule
