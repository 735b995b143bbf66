// GNSS L1 LNA macro, small-signal and detector model for OpenVAF

`include "constants.vams"
`include "disciplines.vams"

module gnss_lna(RFIN, RFOUT, IREF, CAP0, CAP1, CAP2, CAP3, BIAS0, BIAS1, BIAS2, DET_EN, EN, HL, VDET, VDD, VSS, VSSIN);
inout RFIN, RFOUT, IREF, CAP0, CAP1, CAP2, CAP3, BIAS0, BIAS1, BIAS2, DET_EN, EN, HL, VDET, VDD, VSS, VSSIN;
electrical RFIN, RFOUT, IREF, CAP0, CAP1, CAP2, CAP3, BIAS0, BIAS1, BIAS2, DET_EN, EN, HL, VDET, VDD, VSS, VSSIN;
electrical gate, source, degeneration, tank, coil, rail, source_flux, tank_flux;

// input network: the SoC's pad, and Ls with its lead
parameter real pad_capacitance = 150f from [0:inf);
parameter real bias_resistance = 12.5k from (0:inf);
parameter real source_inductance = 2.25n from (0:inf);
parameter real source_q = 10.23 from (0:inf);
parameter real centre_frequency = 1.6G from (0:inf);

// per BIAS code: gate capacitance, transconductance, share reaching the tank,
// channel noise factor, supply current without the detector
parameter real gate_capacitance_0 = 1p;
parameter real gate_capacitance_1 = 1p;
parameter real gate_capacitance_2 = 1p;
parameter real gate_capacitance_3 = 1p;
parameter real gate_capacitance_4 = 1p;
parameter real gate_capacitance_5 = 1p;
parameter real gate_capacitance_6 = 1p;
parameter real gate_capacitance_7 = 1p;
parameter real transconductance_0 = 20m;
parameter real transconductance_1 = 20m;
parameter real transconductance_2 = 20m;
parameter real transconductance_3 = 20m;
parameter real transconductance_4 = 20m;
parameter real transconductance_5 = 20m;
parameter real transconductance_6 = 20m;
parameter real transconductance_7 = 20m;
parameter real cascode_share_0 = 1;
parameter real cascode_share_1 = 1;
parameter real cascode_share_2 = 1;
parameter real cascode_share_3 = 1;
parameter real cascode_share_4 = 1;
parameter real cascode_share_5 = 1;
parameter real cascode_share_6 = 1;
parameter real cascode_share_7 = 1;
parameter real noise_gamma_0 = 1;
parameter real noise_gamma_1 = 1;
parameter real noise_gamma_2 = 1;
parameter real noise_gamma_3 = 1;
parameter real noise_gamma_4 = 1;
parameter real noise_gamma_5 = 1;
parameter real noise_gamma_6 = 1;
parameter real noise_gamma_7 = 1;
parameter real supply_current_0 = 3m;
parameter real supply_current_1 = 3m;
parameter real supply_current_2 = 3m;
parameter real supply_current_3 = 3m;
parameter real supply_current_4 = 3m;
parameter real supply_current_5 = 3m;
parameter real supply_current_6 = 3m;
parameter real supply_current_7 = 3m;

// tank: coil with its leads and the macro's routes, and capacitance and
// loss conductance per CAP code
parameter real tank_inductance = 3.03n from (0:inf);
parameter real tank_q = 10.82 from (0:inf);
parameter real tank_capacitance_0 = 1.5p;
parameter real tank_capacitance_1 = 1.5p;
parameter real tank_capacitance_2 = 1.5p;
parameter real tank_capacitance_3 = 1.5p;
parameter real tank_capacitance_4 = 1.5p;
parameter real tank_capacitance_5 = 1.5p;
parameter real tank_capacitance_6 = 1.5p;
parameter real tank_capacitance_7 = 1.5p;
parameter real tank_capacitance_8 = 1.5p;
parameter real tank_capacitance_9 = 1.5p;
parameter real tank_capacitance_10 = 1.5p;
parameter real tank_capacitance_11 = 1.5p;
parameter real tank_capacitance_12 = 1.5p;
parameter real tank_capacitance_13 = 1.5p;
parameter real tank_capacitance_14 = 1.5p;
parameter real tank_capacitance_15 = 1.5p;
parameter real tank_conductance_0 = 1m;
parameter real tank_conductance_1 = 1m;
parameter real tank_conductance_2 = 1m;
parameter real tank_conductance_3 = 1m;
parameter real tank_conductance_4 = 1m;
parameter real tank_conductance_5 = 1m;
parameter real tank_conductance_6 = 1m;
parameter real tank_conductance_7 = 1m;
parameter real tank_conductance_8 = 1m;
parameter real tank_conductance_9 = 1m;
parameter real tank_conductance_10 = 1m;
parameter real tank_conductance_11 = 1m;
parameter real tank_conductance_12 = 1m;
parameter real tank_conductance_13 = 1m;
parameter real tank_conductance_14 = 1m;
parameter real tank_conductance_15 = 1m;

// supply feed and on-chip decoupling
parameter real feed_resistance = 2 from (0:inf);
parameter real decoupling = 98p from (0:inf);

// follower into RFOUT, with its third-order term on the open-circuit voltage;
// with HL high its tail rises by linearity_current
parameter real buffer_gain = 0.6 from (0:inf);
parameter real buffer_resistance = 25 from (0:inf);
parameter real buffer_cubic = 0 from [0:inf);
parameter real buffer_gain_high = 0.6 from (0:inf);
parameter real buffer_resistance_high = 25 from (0:inf);
parameter real buffer_cubic_high = 0 from [0:inf);
parameter real linearity_current = 0 from [0:inf);

// detector: EKV law on RFOUT, referred through the coupling divider; x0 is
// the quiescent gate voltage in units of the law, deep weak inversion below -5
parameter real detector_current = 14u from [0:inf);
parameter real detector_law = 40m from (0:inf);
parameter real detector_inversion = -10;
parameter real detector_load = 7.5k from (0:inf);
parameter real detector_filter = 3p from [0:inf);

// reference pin, a diode at its operating point
parameter real reference_resistance = 25k from (0:inf);

real level, vgs, vtank, drive, capacitance, conductance, gm, cgs, share, gamma, idd;
real argument, coil_resistance, source_resistance, detector_quiescent, detector_soft;
real gain, resistance, cubic;

// Each coil is a gyrator and a capacitor: a flux node whose voltage is the coil's
// current over flux_scale. OpenVAF makes an implicit equation of ddt of a branch
// current, or of ddt of a variable, and those stalled ngspice's transient at some
// codes, so every ddt below takes a charge written out in node voltages.
parameter real flux_scale = 1m from (0:inf);
integer cap_code, bias_code, on, high, detecting;


analog begin
    // code pins
    level = 0.5 * V(VDD, VSS);
    cap_code = (V(CAP0, VSS) > level) + 2 * (V(CAP1, VSS) > level)
             + 4 * (V(CAP2, VSS) > level) + 8 * (V(CAP3, VSS) > level);
    bias_code = (V(BIAS0, VSS) > level) + 2 * (V(BIAS1, VSS) > level) + 4 * (V(BIAS2, VSS) > level);
    // mode pins: EN low turns every current off, HL high raises the tail
    on = V(EN, VSS) > level;
    high = V(HL, VSS) > level;
    detecting = on && (V(DET_EN, VSS) > level);
    gain = high ? buffer_gain_high : buffer_gain;
    resistance = high ? buffer_resistance_high : buffer_resistance;
    cubic = high ? buffer_cubic_high : buffer_cubic;

    case (bias_code)
        0: begin cgs = gate_capacitance_0; gm = transconductance_0; share = cascode_share_0; gamma = noise_gamma_0; idd = supply_current_0; end
        1: begin cgs = gate_capacitance_1; gm = transconductance_1; share = cascode_share_1; gamma = noise_gamma_1; idd = supply_current_1; end
        2: begin cgs = gate_capacitance_2; gm = transconductance_2; share = cascode_share_2; gamma = noise_gamma_2; idd = supply_current_2; end
        3: begin cgs = gate_capacitance_3; gm = transconductance_3; share = cascode_share_3; gamma = noise_gamma_3; idd = supply_current_3; end
        4: begin cgs = gate_capacitance_4; gm = transconductance_4; share = cascode_share_4; gamma = noise_gamma_4; idd = supply_current_4; end
        5: begin cgs = gate_capacitance_5; gm = transconductance_5; share = cascode_share_5; gamma = noise_gamma_5; idd = supply_current_5; end
        6: begin cgs = gate_capacitance_6; gm = transconductance_6; share = cascode_share_6; gamma = noise_gamma_6; idd = supply_current_6; end
        default: begin cgs = gate_capacitance_7; gm = transconductance_7; share = cascode_share_7; gamma = noise_gamma_7; idd = supply_current_7; end
    endcase

    case (cap_code)
        0: begin capacitance = tank_capacitance_0; conductance = tank_conductance_0; end
        1: begin capacitance = tank_capacitance_1; conductance = tank_conductance_1; end
        2: begin capacitance = tank_capacitance_2; conductance = tank_conductance_2; end
        3: begin capacitance = tank_capacitance_3; conductance = tank_conductance_3; end
        4: begin capacitance = tank_capacitance_4; conductance = tank_conductance_4; end
        5: begin capacitance = tank_capacitance_5; conductance = tank_conductance_5; end
        6: begin capacitance = tank_capacitance_6; conductance = tank_conductance_6; end
        7: begin capacitance = tank_capacitance_7; conductance = tank_conductance_7; end
        8: begin capacitance = tank_capacitance_8; conductance = tank_conductance_8; end
        9: begin capacitance = tank_capacitance_9; conductance = tank_conductance_9; end
        10: begin capacitance = tank_capacitance_10; conductance = tank_conductance_10; end
        11: begin capacitance = tank_capacitance_11; conductance = tank_conductance_11; end
        12: begin capacitance = tank_capacitance_12; conductance = tank_conductance_12; end
        13: begin capacitance = tank_capacitance_13; conductance = tank_conductance_13; end
        14: begin capacitance = tank_capacitance_14; conductance = tank_conductance_14; end
        default: begin capacitance = tank_capacitance_15; conductance = tank_conductance_15; end
    endcase

    // pad, and the gate bias feed with its thermal noise
    I(RFIN, VSS) <+ ddt(pad_capacitance * V(RFIN, VSS));
    I(RFIN, VSS) <+ V(RFIN, VSS) / bias_resistance;
    I(RFIN, VSS) <+ white_noise(4 * `P_K * $temperature / bias_resistance, "bias");

    // input-referred channel noise in series with the gate
    // as a 1 mohm resistor whose noise current carries it
    I(RFIN, gate) <+ V(RFIN, gate) / 1m;
    I(RFIN, gate) <+ white_noise(4 * `P_K * $temperature * gamma / gm / (1m * 1m), "channel");

    // input device: Cgs, and gm returning through Ls
    vgs = V(gate, source);
    I(gate, source) <+ ddt(cgs * V(gate, source));
    I(tank, source) <+ on * share * gm * vgs;
    I(VSS, source) <+ on * (1 - share) * gm * vgs;

    // Ls with its loss at the band centre
    source_resistance = `M_TWO_PI * centre_frequency * source_inductance / source_q;
    I(source, degeneration) <+ flux_scale * V(source_flux);
    I(source_flux) <+ ddt(source_inductance * flux_scale * V(source_flux)) - V(source, degeneration);
    I(degeneration, VSSIN) <+ V(degeneration, VSSIN) / source_resistance;
    I(degeneration, VSSIN) <+ white_noise(4 * `P_K * $temperature / source_resistance, "source coil");

    // tank on the core's rail
    coil_resistance = `M_TWO_PI * centre_frequency * tank_inductance / tank_q;
    I(tank, coil) <+ flux_scale * V(tank_flux);
    I(tank_flux) <+ ddt(tank_inductance * flux_scale * V(tank_flux)) - V(tank, coil);
    I(coil, rail) <+ V(coil, rail) / coil_resistance;
    I(coil, rail) <+ white_noise(4 * `P_K * $temperature / coil_resistance, "tank coil");
    I(tank, rail) <+ ddt(capacitance * V(tank, rail));
    I(tank, rail) <+ conductance * V(tank, rail);
    I(tank, rail) <+ white_noise(4 * `P_K * $temperature * conductance, "tank loss");

    // supply: feed, decoupling and bias current
    I(VDD, rail) <+ V(VDD, rail) / feed_resistance;
    I(rail, VSS) <+ ddt(decoupling * V(rail, VSS));
    I(rail, VSS) <+ on * (idd + high * linearity_current);
    I(IREF, VSS) <+ V(IREF, VSS) / reference_resistance;

    // follower: open-circuit voltage with its third-order term
    vtank = on * gain * V(tank, rail);
    drive = vtank - cubic * vtank * vtank * vtank;
    I(RFOUT, VSS) <+ (V(RFOUT, VSS) - drive) / resistance;
    I(RFOUT, VSS) <+ white_noise(4 * `P_K * $temperature / resistance, "buffer");

    // detector: I = I_q F(x0 + v/law) / F(x0), F(x) = ln^2(1 + e^(x/2)), which is
    // e^x in weak inversion, so a tone of amplitude a gives I_q I0(a/law) there
    argument = min(V(RFOUT, VSS) / detector_law + detector_inversion, 80);
    detector_quiescent = ln(1 + exp(detector_inversion / 2));
    detector_soft = ln(1 + exp(argument / 2));
    // the load's switch opens with EN or DET_EN low
    I(VDD, VDET) <+ (detecting ? 1 : 1e-9) * V(VDD, VDET) / detector_load;
    I(VDET, VSS) <+ ddt(detector_filter * V(VDET, VSS));
    I(VDET, VSS) <+ detecting * detector_current
        * detector_soft * detector_soft / (detector_quiescent * detector_quiescent);
end

endmodule
