// Gazelle5 5 GHz LC VCO macro, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module gazelle5(vdd, vss, iref, vtune, band1, band0, pd, ref, out, ready);
    inout vdd, vss, iref;
    input vtune, band1, band0, pd, ref;
    output out, ready;
    electrical vdd, vss, iref, vtune, band1, band0, pd, ref, out, ready;

    // phase in radians, bias and sequence states and envelope from 0 to 1
    electrical phase, bias, sequence, envelope;

    // tuning curve of each band code about tune_centre (code 0 highest)
    parameter real tune_centre = 0.6 from [0:inf);
    parameter real tune_low = 0.2 from [0:inf);
    parameter real tune_high = 1.0 from (0:inf);
    parameter real f0_0 = 5.35e9 from (0:inf);
    parameter real f0_1 = 5.15e9 from (0:inf);
    parameter real f0_2 = 4.95e9 from (0:inf);
    parameter real f0_3 = 4.75e9 from (0:inf);
    parameter real kvco_0 = 400e6;
    parameter real kvco_1 = 380e6;
    parameter real kvco_2 = 360e6;
    parameter real kvco_3 = 340e6;
    parameter real kvco2_0 = 0;
    parameter real kvco2_1 = 0;
    parameter real kvco2_2 = 0;
    parameter real kvco2_3 = 0;
    parameter real kvco3_0 = 0;
    parameter real kvco3_1 = 0;
    parameter real kvco3_2 = 0;
    parameter real kvco3_3 = 0;

    // output clock
    parameter real swing = 0.95 from (0:2);
    parameter real duty = 0.5 from (0:1);
    parameter real t_edge = 15e-12 from (0:inf);
    parameter real r_out = 10 from (0:inf);

    // wake-up
    parameter real t_bias = 30e-9 from (0:inf);
    parameter real tau_start = 4e-9 from (0:inf);
    parameter real t_ready = 115.2e-9 from (0:inf);
    parameter real t_off = 1e-9 from (0:inf);

    // supply and reference pins
    parameter real i_active = 8e-3 from [0:inf);
    parameter real i_powerdown = 1e-6 from [0:inf);
    parameter real r_iref = 5e3 from (0:inf);

    // logic inputs
    parameter real v_logic = 0.02 from (0:inf);

    real supply, down, bit1, bit0, tune, x, frequency, frequency_0, frequency_1, frequency_2, frequency_3;
    real sharpness, offset, shape, bias_rate, sequence_rate, gate, on;
    real span, lowest, highest, middle;
    integer step;

    analog function real curve;
        input x, f0, k1, k2, k3;
        real x, f0, k1, k2, k3;
        curve = f0 + x * (k1 + x * (k2 + x * k3));
    endfunction

    // phase that out's 20 to 80% edge spans for a tanh of sharpness s
    analog function real edge_span;
        input s, offset;
        real s, offset, level;
        begin
            level = atanh(0.6 * tanh(s)) / s;
            edge_span = asin(min(level - offset, 1)) + asin(min(level + offset, 1));
        end
    endfunction

    analog function real logic;
        input v, threshold, width;
        real v, threshold, width;
        logic = 0.5 * (1 + tanh((v - threshold) / (2 * width)));
    endfunction

    analog begin
        // logic levels at half supply
        supply = V(vdd, vss);
        down = logic(V(pd, vss), 0.5 * supply, v_logic);
        bit1 = logic(V(band1, vss), 0.5 * supply, v_logic);
        bit0 = logic(V(band0, vss), 0.5 * supply, v_logic);

        // Tuning is fitted from tune_low to tune_high only. Beyond the ends we hold
        // the end frequency rather than extrapolate the cubic.
        tune = min(max(V(vtune, vss), tune_low), tune_high);
        x = tune - tune_centre;
        frequency_0 = curve(x, f0_0, kvco_0, kvco2_0, kvco3_0);
        frequency_1 = curve(x, f0_1, kvco_1, kvco2_1, kvco3_1);
        frequency_2 = curve(x, f0_2, kvco_2, kvco2_2, kvco3_2);
        frequency_3 = curve(x, f0_3, kvco_3, kvco2_3, kvco3_3);
        frequency = (1 - bit1) * ((1 - bit0) * frequency_0 + bit0 * frequency_1)
                    + bit1 * ((1 - bit0) * frequency_2 + bit0 * frequency_3);

        // Phase integrator
        // The drive starts after time zero, so that the operating point has a
        // solution; the leak only pins the phase there.
        I(phase) <+ ddt(V(phase)) + 1e-15 * V(phase);
        if ($abstime > 0)
            I(phase) <+ -`M_TWO_PI * frequency;

        // Bias and sequence delays
        // A first-order state crosses one half after ln 2 time constants, so each
        // gate opens t_bias or t_ready after pd falls and closes within t_off of pd rising.
        bias_rate = (1 - down) * `M_LN2 / t_bias + down / t_off;
        sequence_rate = (1 - down) * `M_LN2 / t_ready + down / t_off;
        I(bias) <+ ddt(V(bias)) - bias_rate * ((1 - down) - V(bias));
        I(sequence) <+ ddt(V(sequence)) - sequence_rate * ((1 - down) - V(sequence));
        gate = logic(V(bias), 0.5, 0.005);

        // Envelope
        I(envelope) <+ ddt(V(envelope)) - (gate - V(envelope)) / tau_start;

        // Output clock
        // tanh of the phase's sine, scaled to a peak-to-peak of swing times supply; the
        // offset on the sine sets the duty cycle. The sharpness is found by bisection on
        // its log, so that the 20 to 80% edge takes t_edge. An edge slower than the sine's
        // own (about 41 ps at 5 GHz) gets the lowest sharpness.
        offset = sin(`M_PI * (duty - 0.5));
        span = `M_TWO_PI * frequency * t_edge;
        lowest = -3;
        highest = 7;
        for (step = 0; step < 40; step = step + 1) begin
            middle = 0.5 * (lowest + highest);
            if (edge_span(exp(middle), offset) > span)
                lowest = middle;
            else
                highest = middle;
        end
        sharpness = exp(0.5 * (lowest + highest));
        shape = tanh(sharpness * (sin(V(phase)) + offset)) / tanh(sharpness);
        on = 1 - down;
        I(out, vss) <+ (V(out, vss) - supply * on * (0.5 + 0.5 * swing * V(envelope) * shape)) / r_out;
        I(ready, vss) <+ (V(ready, vss) - supply * logic(V(sequence), 0.5, 0.005)) / r_out;

        // Supply and reference pins
        // The iref pin's current also comes from vdd, so i_active leaves it out.
        I(vdd, vss) <+ i_powerdown + (i_active - i_powerdown) * V(bias);
        I(vdd, iref) <+ (on + 1e-6) * V(vdd, iref) / r_iref;
    end
endmodule
