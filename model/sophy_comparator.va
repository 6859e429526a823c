// SOPHY comparator behavioural model

`include "disciplines.vams"

module sophy_comparator_va(inp, inn, en, flag, vdd, vss);
    inout inp, inn, en, flag, vdd, vss;
    electrical inp, inn, en, flag, vdd, vss;
    electrical state;

    // trips as inp - inn, delay to the flag at vdd/2 after a large overdrive step
    parameter real vfall = -7m;
    parameter real vrise = 7m from [-1:1];
    parameter real delay = 30n from (0:inf);
    // overdrive at which the state moves at half its full rate
    parameter real vknee = 80m from [0:inf);
    // charge that each input takes from the disabled clamp to vref, per volt
    parameter real cin = 60f from [0:inf);
    parameter real vsmooth = 10u from (0:inf);
    parameter real rout = 10 from (0:inf);
    // steepness of the output stage, whose swing is tanh(gain x) / tanh(gain)
    parameter real gain = 4 from (0:inf);
    // state while en is low: -1 holds the flag asserted, +1 released
    parameter real held = -1 from [-1:1];

    real midpoint, half, feedback, fold, tau, drive, enabled, overdrive, magnitude, rate, swing;
    integer step;

    analog begin
        // centre and half width, zero width allowed
        midpoint = (vfall + vrise) / 2;
        half = max(vrise - vfall, 0) / 2;

        // Choose the feedback so that the fold of x = tanh((u + feedback x) / vsmooth)
        // lands exactly on the trip, because the smooth state folds a little early.
        feedback = half;
        if (half > 4 * vsmooth) begin
            for (step = 0; step < 12; step = step + 1) begin
                fold = sqrt(1 - vsmooth / feedback);
                feedback = (half + vsmooth * 0.5 * ln((1 + fold) / (1 - fold))) / fold;
            end
        end

        // state: tau dx/dt = |s| / (|s| + vknee) * (tanh(s / vsmooth) - x), s = u - midpoint + feedback x
        // The rate grows with the overdrive and saturates above vknee, as the core's regeneration
        // does, so a few millivolts for tens of nanoseconds move the state only a little. |s| is
        // rounded by vsmooth to keep the state's equation regular where s crosses zero.
        // The brown-out card holds -1, so the model comes out of power-down asserted and a release
        // inside the band has to wait for its rising trip. The overvoltage card holds +1, so
        // window mode always starts released and an overvoltage gives one asserting edge.
        tau = delay / ln(2);
        enabled = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / 20m));
        overdrive = V(inp, inn) - midpoint + feedback * V(state);
        magnitude = sqrt(overdrive * overdrive + vsmooth * vsmooth);
        rate = magnitude / (magnitude + vknee);
        I(state) <+ enabled * rate * (V(state) - tanh(overdrive / vsmooth));
        I(state) <+ (1 - enabled) * (V(state) - held);
        I(state) <+ ddt(tau * V(state));

        // inputs: i = cin dv/dt to vss on each
        // The core's gate charge loads the divider's compensated tap, so without it the tap
        // overshoots at en where the transistors' does not.
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // flag: vdd/2 (1 + tanh(gain x) / tanh(gain)), and the held state at once while en is low
        // The transistors' output stage hides a state that turns back before the trip, so a
        // partial move shows only faintly at the flag. The flag still crosses vdd/2 at x = 0.
        swing = tanh(gain * V(state)) / tanh(gain);
        drive = V(vdd, vss) * (1 + enabled * swing + (1 - enabled) * held) / 2;
        I(flag, vss) <+ (V(flag, vss) - drive) / rout;
    end
endmodule
