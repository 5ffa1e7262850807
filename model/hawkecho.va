// hawkecho receive channel, small-signal model fitted by benches/model.py

`include "constants.vams"
`include "disciplines.vams"

module hawkecho(vdd, vss, in, outp, outn);
    inout vdd, vss, in, outp, outn;
    electrical vdd, vss, in, outp, outn;
    electrical input_noise, voltage_noise, tia, tia_rate, post;
    branch (in, vss) signal;

    // trim code, a real number so that a sweep may pass between codes
    (*type="instance"*) parameter real code = 16 from [0:31];

    // operating point
    parameter real vdd_nominal = 1.8 from (0:inf);
    parameter real vin = 0.66;
    parameter real vcm = 0.9;

    // TIA
    parameter real rf = 10k from (0:inf);
    parameter real loop_gain = 10 from (0:inf);
    parameter real output_pole = 170M from (0:inf);

    // supply paths
    parameter real k = 0.47;
    parameter real gi0 = 40u;
    parameter real dgi = 1.1u;
    // lag of the units' current, negative where their own capacitance to the supply leads it
    parameter real unit_delay = 0;
    parameter real cq = 6p;
    parameter real cin = 7p;

    // post-amplifier
    parameter real gain = 2;
    parameter real pole = 50M from (0:inf);

    // input noise, a current with its flicker corner and the inverter's voltage noise across cq + cin
    parameter real noise_white = 2p from [0:inf);
    parameter real noise_corner = 100k from [0:inf);
    parameter real noise_voltage = 1.5n from [0:inf);

    real g, gi, x, supply, channel, input_time, output_time;

    analog begin
        g = loop_gain / (1 + loop_gain);
        gi = gi0 + code * dgi;
        x = (k * loop_gain + gi * rf) / (1 + loop_gain);  // v(in)/v(vdd) at the code
        supply = V(vdd, vss) - vdd_nominal;
        input_time = rf * (cq + cin);
        output_time = 1 / (2 * `M_PI * output_pole);

        // The input is held at its operating point and the current through it is the signal.
        // The transducer is part of cin, so a capacitor placed on in draws nothing here.
        V(signal) <+ vin;

        // noise sources across one ohm
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(noise_white * noise_white, "white");
        I(input_noise) <+ flicker_noise(noise_white * noise_white * noise_corner, 1, "flicker");
        I(voltage_noise) <+ V(voltage_noise);
        I(voltage_noise) <+ white_noise(noise_voltage * noise_voltage, "voltage");

        // closed TIA loop on the input current, with the input's time constant and the inverter's output pole
        I(tia_rate) <+ V(tia_rate) - output_time * ddt(V(tia));
        I(tia) <+ V(tia) + rf * g * (I(signal) + V(input_noise) + ddt((cq + cin) * V(voltage_noise)));
        I(tia) <+ (input_time + output_time) / (output_time * (1 + loop_gain)) * V(tia_rate);
        I(tia) <+ ddt(input_time / (1 + loop_gain) * V(tia_rate));

        // supply paths, the inverter's k against the units, and Cq against Cin
        channel = V(tia)
            + (k - gi * rf) * g * supply
            + rf * g * gi * unit_delay * ddt(supply)
            - rf * g * (cq * (1 - x) - cin * x) * ddt(supply);

        // post-amplifier
        I(post) <+ V(post) - gain * channel;
        I(post) <+ ddt(V(post)) / (2 * `M_PI * pole);
        V(outp, vss) <+ vcm + 0.5 * V(post);
        V(outn, vss) <+ vcm - 0.5 * V(post);
    end
endmodule
