`include "constants.vams"
`include "disciplines.vams"

module guitank(vdd, code0, code1, code2, code3, code4, frequency, presc, carrier);
    input vdd, code0, code1, code2, code3, code4;
    output frequency, presc, carrier;
    electrical vdd, code0, code1, code2, code3, code4, frequency, presc, carrier;
    electrical regulated, filtered, phase;

    // tank
    parameter real l_primary = 2.0e-9 from (0:inf);
    parameter real l_secondary = 1.6e-9 from (0:inf);
    parameter real coupling = 0.75 from (0:1);
    parameter real c_primary = 0.69e-12 from (0:inf);
    parameter real c_core = 0.6457e-12;
    parameter real c_fixed = 1.0e-12 from (0:inf);
    parameter real c_bit0 = 28e-15 from (0:inf);
    parameter real c_bit1 = 56e-15 from (0:inf);
    parameter real c_bit2 = 112e-15 from (0:inf);
    parameter real c_bit3 = 224e-15 from (0:inf);
    parameter real c_bit4 = 448e-15 from (0:inf);

    // supply paths
    parameter real vdd_nominal = 1.8 from (0:inf);
    parameter real rejection_dc = 4e-4;
    parameter real rejection_zero_hz = 6e4 from (0:inf);
    parameter real vtank_hz_per_v = 2.5e6;
    parameter real buffer_hz_per_v = 5e5;
    parameter real tail_hz_per_a = -6.45e9;
    parameter real tail_a_per_v = 3e-5;
    parameter real tail_corner_hz = 8e4 from (0:inf);
    parameter real tail_share = 0.4 from [0:inf);
    parameter real delay_s_per_v = 2e-11;

    real width, sharpness;

    real bit0, bit1, bit2, bit3, bit4;
    real c_secondary, ratio, omega, f_tank;
    real dv, dvtank, ditail, f, phase_out;

    analog begin
        // a code input switches over about 30 mV at half the rail
        width = 0.03;
        // a prescaler edge lasts about 6% of its period, several time steps of the search run
        sharpness = 5.0;

        // bank
        bit0 = 0.5 * (1 + tanh((V(code0) - vdd_nominal / 2) / width));
        bit1 = 0.5 * (1 + tanh((V(code1) - vdd_nominal / 2) / width));
        bit2 = 0.5 * (1 + tanh((V(code2) - vdd_nominal / 2) / width));
        bit3 = 0.5 * (1 + tanh((V(code3) - vdd_nominal / 2) / width));
        bit4 = 0.5 * (1 + tanh((V(code4) - vdd_nominal / 2) / width));
        c_secondary = c_core + c_fixed + bit0 * c_bit0 + bit1 * c_bit1 + bit2 * c_bit2
                      + bit3 * c_bit3 + bit4 * c_bit4;

        // lower resonance of the coupled tank
        ratio = l_secondary * c_secondary / (l_primary * c_primary);
        omega = sqrt((1 + ratio - sqrt(1 + ratio * ratio + ratio * (4 * coupling * coupling - 2)))
                     / (2 * l_secondary * c_secondary * (1 - coupling * coupling)));
        f_tank = omega / `M_TWO_PI;

        // regulator, one zero
        dv = V(vdd) - vdd_nominal;
        I(regulated) <+ V(regulated) - dv;
        I(regulated) <+ -ddt(dv) / (`M_TWO_PI * rejection_zero_hz);
        dvtank = rejection_dc * V(regulated);

        // tail current filter, one pole, with the share of the bias that couples past it
        I(filtered) <+ V(filtered) - dv;
        I(filtered) <+ ddt(V(filtered)) / (`M_TWO_PI * tail_corner_hz);
        I(filtered) <+ -tail_share * ddt(dv) / (`M_TWO_PI * tail_corner_hz);
        ditail = tail_a_per_v * V(filtered);

        f = f_tank + (vtank_hz_per_v + buffer_hz_per_v) * dvtank + tail_hz_per_a * ditail;

        // phase in prescaler cycles, about 1e4 over a search
        V(phase) <+ idt(f / 16, 0);

        // buffer delay modulation
        phase_out = V(phase) + f_tank * delay_s_per_v * dvtank / 16;

        V(frequency) <+ f * 1e-9;
        V(presc) <+ vdd_nominal / 2 * (1 - tanh(sharpness * cos(`M_TWO_PI * phase_out)));
        V(carrier) <+ cos(`M_TWO_PI * 16 * phase_out);
    end
endmodule
