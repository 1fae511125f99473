// glostack_pa: memoryless model of the whole amplifier, fitted per corner by benches/model.py

`include "disciplines.vams"

module glostack_pa(rf_in, rf_out, vdd, vps, vss);
    inout rf_in, rf_out, vdd, vps, vss;
    electrical rf_in, rf_out, vdd, vps, vss;

    // output curve
    parameter real gain_db = 20.0;
    parameter real expansion_db = 0.0 from [0:20];
    parameter real expansion_v = 0.05 from (0:inf);
    parameter real limit_v = 1.8 from (0:inf);
    parameter real sharpness = 2.0 from [1:50];

    // supply currents
    parameter real iq_vdd = 6.5e-3 from [0:inf);
    parameter real vdd_per_v = 0.0 from [0:inf);
    parameter real vdd_per_v2 = 0.0 from [0:inf);
    parameter real iq_vps = 6.0e-3 from [0:inf);
    parameter real vps_per_v = 0.0 from [0:inf);
    parameter real vps_per_v2 = 0.0;
    parameter real vps_per_v4 = 0.0;

    // ports
    parameter real r_in = 50.0 from (0:inf);
    parameter real r_out = 50.0 from (0:inf);

    // The rail currents take |x| as sqrt(x^2 + c^2) - c, which keeps their
    // derivative continuous through zero. c is well below the smallest fitted swing.
    parameter real input_corner_v = 1e-3 from (0:inf);
    parameter real output_corner_v = 1e-2 from (0:inf);

    real x, onset, gain, linear, ratio, y, input_magnitude, output_magnitude;

    analog begin
        x = V(rf_in, vss);

        // gain with class-AB expansion
        onset = pow(x, 4) / (pow(x, 4) + pow(expansion_v, 4));
        gain = pow(10.0, gain_db / 20.0) * (1.0 + (pow(10.0, expansion_db / 20.0) - 1.0) * onset);
        linear = gain * x;

        // Rapp saturation; the small offset keeps pow() off zero
        ratio = linear * linear / (limit_v * limit_v) + 1e-24;
        y = linear / pow(1.0 + pow(ratio, sharpness), 0.5 / sharpness);

        // 50 ohm ports; y is the output voltage on a matched load
        I(rf_in, vss) <+ V(rf_in, vss) / r_in;
        I(rf_out, vss) <+ (V(rf_out, vss) - 2.0 * y) / r_out;

        // driver rail follows the input, stage rail the output
        input_magnitude = sqrt(x * x + input_corner_v * input_corner_v) - input_corner_v;
        output_magnitude = sqrt(y * y + output_corner_v * output_corner_v) - output_corner_v;
        I(vdd, vss) <+ iq_vdd + vdd_per_v * input_magnitude + vdd_per_v2 * x * x;
        I(vps, vss) <+ iq_vps + vps_per_v * output_magnitude + vps_per_v2 * y * y + vps_per_v4 * y * y * y * y;
    end
endmodule
