// aon_vco phase-domain model
//
// The model bench (tools/model_bench.py) sets every table and coefficient from block runs at the
// same corner. The defaults only keep the module compilable and are no figure of the IP.
`include "disciplines.vams"
`include "constants.vams"

module aon_vco(VDD, VSS, IREF, VCTRL, EN, RANGE, CLK);
    inout VDD, VSS, IREF, VCTRL, EN, RANGE, CLK;
    electrical VDD, VSS, IREF, VCTRL, EN, RANGE, CLK;
    electrical phi;

    // control grid
    parameter real vmin = 0.2;
    parameter real vstep = 0.1 from (0:inf);
    // frequency (Hz), low range
    parameter real flo0 = 1e6 from (0:inf);
    parameter real flo1 = 1e6 from (0:inf);
    parameter real flo2 = 1e6 from (0:inf);
    parameter real flo3 = 1e6 from (0:inf);
    parameter real flo4 = 1e6 from (0:inf);
    parameter real flo5 = 1e6 from (0:inf);
    parameter real flo6 = 1e6 from (0:inf);
    parameter real flo7 = 1e6 from (0:inf);
    parameter real flo8 = 1e6 from (0:inf);
    // frequency (Hz), high range
    parameter real fhi0 = 1e7 from (0:inf);
    parameter real fhi1 = 1e7 from (0:inf);
    parameter real fhi2 = 1e7 from (0:inf);
    parameter real fhi3 = 1e7 from (0:inf);
    parameter real fhi4 = 1e7 from (0:inf);
    parameter real fhi5 = 1e7 from (0:inf);
    parameter real fhi6 = 1e7 from (0:inf);
    parameter real fhi7 = 1e7 from (0:inf);
    parameter real fhi8 = 1e7 from (0:inf);
    // bias block, ring and restorers (A), low range
    parameter real ilo0 = 0 from [0:inf);
    parameter real ilo1 = 0 from [0:inf);
    parameter real ilo2 = 0 from [0:inf);
    parameter real ilo3 = 0 from [0:inf);
    parameter real ilo4 = 0 from [0:inf);
    parameter real ilo5 = 0 from [0:inf);
    parameter real ilo6 = 0 from [0:inf);
    parameter real ilo7 = 0 from [0:inf);
    parameter real ilo8 = 0 from [0:inf);
    // bias block, ring and restorers (A), high range
    parameter real ihi0 = 0 from [0:inf);
    parameter real ihi1 = 0 from [0:inf);
    parameter real ihi2 = 0 from [0:inf);
    parameter real ihi3 = 0 from [0:inf);
    parameter real ihi4 = 0 from [0:inf);
    parameter real ihi5 = 0 from [0:inf);
    parameter real ihi6 = 0 from [0:inf);
    parameter real ihi7 = 0 from [0:inf);
    parameter real ihi8 = 0 from [0:inf);
    // output buffer charge per cycle (C), low range
    parameter real qlo0 = 0 from [0:inf);
    parameter real qlo1 = 0 from [0:inf);
    parameter real qlo2 = 0 from [0:inf);
    parameter real qlo3 = 0 from [0:inf);
    parameter real qlo4 = 0 from [0:inf);
    parameter real qlo5 = 0 from [0:inf);
    parameter real qlo6 = 0 from [0:inf);
    parameter real qlo7 = 0 from [0:inf);
    parameter real qlo8 = 0 from [0:inf);
    // output buffer charge per cycle (C), high range
    parameter real qhi0 = 0 from [0:inf);
    parameter real qhi1 = 0 from [0:inf);
    parameter real qhi2 = 0 from [0:inf);
    parameter real qhi3 = 0 from [0:inf);
    parameter real qhi4 = 0 from [0:inf);
    parameter real qhi5 = 0 from [0:inf);
    parameter real qhi6 = 0 from [0:inf);
    parameter real qhi7 = 0 from [0:inf);
    parameter real qhi8 = 0 from [0:inf);
    // supply: the tables' supply and the fitted relative slope and curvature, each range
    parameter real vtab = 1.8 from (0:inf);
    parameter real s1lo = 0;
    parameter real s2lo = 0;
    parameter real s1hi = 0;
    parameter real s2hi = 0;
    // reference input: current of the tables, pin voltage there, and its slope per e-fold
    parameter real i_ref0 = 100e-9 from (0:inf);
    parameter real v_ref0 = 0.5;
    parameter real v_slope = 0.04 from (0:inf);
    // supply current with EN low (A), low range
    parameter real iofflo0 = 0 from [0:inf);
    parameter real iofflo1 = 0 from [0:inf);
    parameter real iofflo2 = 0 from [0:inf);
    parameter real iofflo3 = 0 from [0:inf);
    parameter real iofflo4 = 0 from [0:inf);
    parameter real iofflo5 = 0 from [0:inf);
    parameter real iofflo6 = 0 from [0:inf);
    parameter real iofflo7 = 0 from [0:inf);
    parameter real iofflo8 = 0 from [0:inf);
    // supply current with EN low (A), high range
    parameter real ioffhi0 = 0 from [0:inf);
    parameter real ioffhi1 = 0 from [0:inf);
    parameter real ioffhi2 = 0 from [0:inf);
    parameter real ioffhi3 = 0 from [0:inf);
    parameter real ioffhi4 = 0 from [0:inf);
    parameter real ioffhi5 = 0 from [0:inf);
    parameter real ioffhi6 = 0 from [0:inf);
    parameter real ioffhi7 = 0 from [0:inf);
    parameter real ioffhi8 = 0 from [0:inf);
    // CLK edge (s, 10 to 90%)
    parameter real t_edge = 1e-9 from (0:inf);

    // phase node scale: a capacitance of 1 pF, so 1 cycle per second is 1 pA
    parameter real c_phase = 1e-12 from (0:inf);

    real vdd, u, r, en, lnf_lo, lnf_hi, f_lo, f_hi, f, i_core, q_buf, i_off, dv, iref, k, target;

    // linear interpolation between nine table points; u in steps from the first point
    analog function real lerp9;
        input u, p0, p1, p2, p3, p4, p5, p6, p7, p8;
        real u, p0, p1, p2, p3, p4, p5, p6, p7, p8;
        real a, b, w;
        integer n;
        begin
            if (u <= 0) begin
                n = 0; w = 0;
            end else if (u >= 8) begin
                n = 7; w = 1;
            end else begin
                n = floor(u); w = u - n;
            end
            case (n)
                0: begin a = p0; b = p1; end
                1: begin a = p1; b = p2; end
                2: begin a = p2; b = p3; end
                3: begin a = p3; b = p4; end
                4: begin a = p4; b = p5; end
                5: begin a = p5; b = p6; end
                6: begin a = p6; b = p7; end
                default: begin a = p7; b = p8; end
            endcase
            lerp9 = a + w * (b - a);
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        u = (V(VCTRL, VSS) - vmin) / vstep;
        // smooth selects: RANGE high picks the high range, EN high runs the clock
        r = 0.5 * (1 + tanh((V(RANGE, VSS) - vdd / 2) / 0.02));
        en = 0.5 * (1 + tanh((V(EN, VSS) - vdd / 2) / 0.02));

        // tuning curve: nine points a range, linear in ln f, held beyond the ends
        lnf_lo = lerp9(u, ln(flo0), ln(flo1), ln(flo2), ln(flo3), ln(flo4), ln(flo5), ln(flo6), ln(flo7), ln(flo8));
        lnf_hi = lerp9(u, ln(fhi0), ln(fhi1), ln(fhi2), ln(fhi3), ln(fhi4), ln(fhi5), ln(fhi6), ln(fhi7), ln(fhi8));
        // supply: f * (1 + s1*dv + s2*dv^2), fitted through three supplies
        dv = vdd - vtab;
        f_lo = exp(lnf_lo) * (1 + s1lo * dv + s2lo * dv * dv);
        f_hi = exp(lnf_hi) * (1 + s1hi * dv + s2hi * dv * dv);

        // reference input: the bias block's diode, whose current scales every tail
        iref = i_ref0 * limexp((V(IREF, VSS) - v_ref0) / v_slope);
        I(IREF, VSS) <+ iref;
        f = (r * f_hi + (1 - r) * f_lo) * iref / i_ref0;

        // phase in cycles: d(phi)/dt = en * f, and phi = 0 at the operating point
        // EN low stops the integration, so the phase is held and CLK is low.
        if (analysis("static"))
            I(phi) <+ c_phase * V(phi);
        else
            I(phi) <+ c_phase * ddt(V(phi)) - c_phase * en * f;

        // clock: low at phi = 0, high from a quarter to three quarters of a cycle
        // k makes every edge t_edge long from 10 to 90%, whatever the frequency.
        k = ln(9) / (`M_TWO_PI * f * t_edge);
        target = vdd * en * 0.5 * (1 + tanh(k * -cos(`M_TWO_PI * V(phi))));
        V(CLK, VSS) <+ target;

        // supply: core table plus the buffer's charge per cycle (20 fF load included),
        // and with EN low the bias block and the ring's tails, which keep running
        i_core = r * lerp9(u, ihi0, ihi1, ihi2, ihi3, ihi4, ihi5, ihi6, ihi7, ihi8)
            + (1 - r) * lerp9(u, ilo0, ilo1, ilo2, ilo3, ilo4, ilo5, ilo6, ilo7, ilo8);
        q_buf = r * lerp9(u, qhi0, qhi1, qhi2, qhi3, qhi4, qhi5, qhi6, qhi7, qhi8)
            + (1 - r) * lerp9(u, qlo0, qlo1, qlo2, qlo3, qlo4, qlo5, qlo6, qlo7, qlo8);
        i_off = r * lerp9(u, ioffhi0, ioffhi1, ioffhi2, ioffhi3, ioffhi4, ioffhi5, ioffhi6, ioffhi7, ioffhi8)
            + (1 - r) * lerp9(u, iofflo0, iofflo1, iofflo2, iofflo3, iofflo4, iofflo5, iofflo6, iofflo7, iofflo8);
        I(VDD, VSS) <+ en * (i_core + q_buf * f) + (1 - en) * i_off;
    end
endmodule
