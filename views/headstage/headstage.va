// Behavioural model of the integrating headstage, for system simulation
`include "constants.vams"
`include "disciplines.vams"

module headstage_model(vdd, vss, in, vcm, out, fb, rst, rstb, ibias, trim3, trim2, trim1, trim0);
    inout vdd, vss, in, vcm, out, fb, rst, rstb, ibias, trim3, trim2, trim1, trim0;
    electrical vdd, vss, in, vcm, out, fb, rst, rstb, ibias, trim3, trim2, trim1, trim0;
    electrical stage;

    // feedback capacitance C_F = cf_zero + code * cf_lsb
    parameter real cf_zero = 0.6e-12 from (0:inf);
    parameter real cf_lsb = 14e-15 from [0:inf);

    // OTA: DC gain, unity-gain bandwidth and output resistance
    parameter real gain = 1e4 from (1:inf);
    parameter real ugbw = 3e6 from (0:inf);
    parameter real rout = 1e3 from (0:inf);

    // OUT is held inside the declared swing, measured from VSS, by a limiter on the gain stage
    parameter real swing_low = 0.2 from [0:inf);
    parameter real swing_high = 1.6 from (0:inf);
    parameter real knee = 1e-3 from (0:inf);
    parameter real limiter = 1e6 from (0:inf);

    // reset switch between IN and FB while RST is high
    parameter real ron = 10e3 from (0:inf);
    parameter real rst_width = 0.02 from (0:inf);

    // supply: VDD current besides the reference, and the IBIAS diode's drop at the reference
    parameter real supply = 3.5e-6 from [0:inf);
    parameter real rbias = 2.8e6 from (0:inf);

    real half, code, cf, over, under, closed;

    analog begin
        half = V(vdd, vss) / 2;

        // trim code from the four static bits
        code = 0;
        if (V(trim3, vss) > half) code = code + 8;
        if (V(trim2, vss) > half) code = code + 4;
        if (V(trim1, vss) > half) code = code + 2;
        if (V(trim0, vss) > half) code = code + 1;
        cf = cf_zero + code * cf_lsb;

        // one pole at ugbw / gain, inverting from IN; stage is OUT less VCM
        I(stage) <+ V(stage) - gain * V(vcm, in);
        I(stage) <+ ddt(V(stage)) * gain / (`M_TWO_PI * ugbw);

        // A strong soft limiter keeps the stage inside the swing, so it never winds up far
        // beyond a rail and recovers at once.
        over = (V(stage) + V(vcm, vss) - swing_high) / knee;
        under = (swing_low - V(stage) - V(vcm, vss)) / knee;
        over = over > 40 ? over : ln(1 + exp(over));
        under = under > 40 ? under : ln(1 + exp(under));
        I(stage) <+ limiter * knee * (over - under);
        I(out) <+ (V(out, vcm) - V(stage)) / rout;

        // C_F and the reset
        I(in, fb) <+ ddt(cf * V(in, fb));
        closed = 1 / (1 + exp(-(V(rst, vss) - half) / rst_width));
        I(in, fb) <+ closed * V(in, fb) / ron;

        // supply and reference
        I(vdd, vss) <+ supply;
        I(vdd, ibias) <+ V(vdd, ibias) / rbias;
    end
endmodule
