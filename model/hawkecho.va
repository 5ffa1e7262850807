// hawkecho receive channel, small-signal model fitted by benches/model.py

`include "constants.vams"
`include "disciplines.vams"

module hawkecho(vdd, vss, in, outp, outn);
    inout vdd, vss, in, outp, outn;
    electrical vdd, vss, in, outp, outn;
    electrical input_noise, voltage_noise, tia, tia_rate, replica, doublet, post;
    branch (in, vss) signal;

    // trim codes, real numbers so that a sweep may pass between codes
    (*type="instance"*) parameter real code = 16 from [0:31];
    (*type="instance"*) parameter real qcode = 16 from [0:31];

    // operating point
    parameter real vdd_nominal = 1.8 from (0:inf);
    parameter real vin = 0.66;
    parameter real vcm = 0.9;

    // inverter with Rf, input held: loaded gain and supply gain k
    parameter real rf = 10k from (0:inf);
    parameter real loop_gain = 40 from (0:inf);
    parameter real k = 0.47;
    // k leads the input's gain by a little: k*(1 + s*supply_lead)
    parameter real supply_lead = 0;
    parameter real output_pole = 200M from (0:inf);

    // input node at code 0: conductance to ground, the loss of its capacitance (a conductance
    // of input_loss*w^2 from the plate drivers' resistance) and the capacitance's fall with
    // frequency (input_dispersion*w^2 of it), and the capacitance across Rf, from the inverter's
    // gate-drain and Rf's own coupling to its far end
    parameter real gin = 0;
    parameter real input_loss = 0;
    parameter real input_dispersion = 0;
    parameter real cf = 30f from [0:inf);

    // each unit steered to the input adds its drain's conductance and capacitance there
    parameter real unit_conductance = 0;
    parameter real unit_capacitance = 0;

    // injector, with the lag of the units' current (negative where it leads), and the higher
    // terms of the supply's path into the input at code 0 and per code: a conductance of
    // -loss*w^2 and a capacitance that falls by dispersion*w^2
    parameter real gi0 = 30u;
    parameter real dgi = 1.1u;
    parameter real unit_delay = 0;
    parameter real supply_loss = 0;
    parameter real unit_loss = 0;
    parameter real supply_dispersion = 0;
    parameter real unit_dispersion = 0;
    // each quadrature unit on vdd adds a conductance of array_loss*w^2 through its driver's on-resistance
    parameter real array_loss = 0;

    // quadrature array: one unit moves from the ground side to the supply side with each step
    // of qcode; cq0 holds the fixed capacitor and the half unit, which is on vdd in service
    parameter real cq0 = 5p from [0:inf);
    parameter real cin0 = 6p from [0:inf);
    parameter real dc = 53f from [0:inf);

    // reference: supply coupling at code 0 and per code and its lag, coupling from the TIA output,
    // replica's low-pass
    parameter real ref_supply = 0;
    parameter real ref_code = 0;
    parameter real ref_lag = 0;
    parameter real ref_tia = 0;
    parameter real ref_pole = 28k from (0:inf);

    // post-amplifier in place, with a low pole-zero doublet below its own pole
    parameter real gain = 2;
    parameter real pole = 80M from (0:inf);
    parameter real doublet_pole = 8M from (0:inf);
    parameter real doublet_zero = 8M from (0:inf);

    // input noise, a current with its flicker corner and the inverter's voltage noise across the input
    parameter real noise_white = 2p from [0:inf);
    parameter real noise_corner = 100k from [0:inf);
    parameter real noise_voltage = 1.5n from [0:inf);

    real gi, gl, cq, cin, ct, leak, g, output_time, b1, b2, supply, input_current, supply_current, inphase, channel;

    analog begin
        gi = gi0 + code * dgi;
        gl = gin + code * unit_conductance;
        cq = cq0 + qcode * dc;
        cin = cin0 + (31 - qcode) * dc + code * unit_capacitance;
        ct = cq + cin;

        // closed loop: Zt = -rf * g / (1 + s*b1 + s^2*b2)
        leak = gl * rf;
        g = loop_gain / (1 + loop_gain + leak);
        output_time = 1 / (2 * `M_PI * output_pole);
        b1 = (rf * (ct + (1 + loop_gain) * cf) + output_time * (1 + leak)) / (1 + loop_gain + leak);
        b2 = (output_time * rf * (ct + cf) - rf * input_loss) / (1 + loop_gain + leak);

        supply = V(vdd, vss) - vdd_nominal;

        // The input is held at its operating point and the current through it is the signal.
        // The transducer is part of cin, so a capacitor placed on in draws nothing here.
        V(signal) <+ vin;

        // noise sources across one ohm
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(noise_white * noise_white, "white");
        I(input_noise) <+ flicker_noise(noise_white * noise_white * noise_corner, 1, "flicker");
        I(voltage_noise) <+ V(voltage_noise);
        I(voltage_noise) <+ white_noise(noise_voltage * noise_voltage, "voltage");

        // Supply current into the input: the units and Cq, less the current that the inverter's
        // k*v, seen in series with its gate, drives into the input's and the feedback's admittance.
        input_current = (1 / rf + gl) * supply + (ct + cf) * ddt(supply) - input_loss * ddt(ddt(supply))
            + input_dispersion * ddt(ddt(ddt(supply)));
        supply_current = gi * supply - gi * unit_delay * ddt(supply) + cq * ddt(supply)
            - (supply_loss + code * unit_loss + qcode * array_loss) * ddt(ddt(supply)) + (supply_dispersion + code * unit_dispersion) * ddt(ddt(ddt(supply)))
            - k * (input_current + supply_lead * ddt(input_current));

        // closed loop on every current into the input
        I(tia_rate) <+ V(tia_rate) - output_time * ddt(V(tia));
        I(tia) <+ V(tia) + rf * g * (I(signal) + V(input_noise) + ddt((ct + cf) * V(voltage_noise)) + supply_current);
        I(tia) <+ b1 / output_time * V(tia_rate);
        I(tia) <+ ddt(b2 / output_time * V(tia_rate));

        // replica behind its low-pass, following the TIA's in-phase supply gain
        inphase = g * ((1 + leak) * k - gi * rf);
        I(replica) <+ V(replica) - inphase * supply;
        I(replica) <+ ddt(V(replica)) / (2 * `M_PI * ref_pole);

        // post-amplifier on the TIA output against the reference
        channel = (1 - ref_tia) * V(tia) - (ref_supply + code * ref_code) * (supply - ref_lag * ddt(supply)) - V(replica);
        I(doublet) <+ V(doublet) + ddt(V(doublet)) / (2 * `M_PI * doublet_pole) - channel - ddt(channel) / (2 * `M_PI * doublet_zero);
        I(post) <+ V(post) - gain * V(doublet);
        I(post) <+ ddt(V(post)) / (2 * `M_PI * pole);
        V(outp, vss) <+ vcm + 0.5 * V(post);
        V(outn, vss) <+ vcm - 0.5 * V(post);
    end
endmodule
