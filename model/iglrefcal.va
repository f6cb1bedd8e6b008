// iglrefcal behavioural model

`include "disciplines.vams"

// Logic level of a pin, 0 to 1 about half the supply
`define level(pin, supply, sharp) (0.5 * (1.0 + tanh(((pin) - 0.5 * (supply)) / (sharp))))

module iglrefcal(VDD, VSS, CAL, T5, T4, T3, T2, T1, T0, VSEL5, VSEL4, VSEL3, VSEL2, VSEL1, VSEL0,
                 VREF, CMPIN, CMP, VCORE, FB);
    inout VDD, VSS;
    input CAL, T5, T4, T3, T2, T1, T0, VSEL5, VSEL4, VSEL3, VSEL2, VSEL1, VSEL0;
    output VREF, CMPIN, CMP, VCORE, FB;
    electrical VDD, VSS, CAL, T5, T4, T3, T2, T1, T0, VSEL5, VSEL4, VSEL3, VSEL2, VSEL1, VSEL0;
    electrical VREF, CMPIN, CMP, VCORE, FB;

    // Temperature at which every polynomial below is expanded
    parameter real tref = 300.15 from (0:inf);         // K

    // Core output, VCORE(T)
    parameter real vcore0 = 0.471 from (0:inf);        // V
    parameter real vcore1 = 0.0;                       // V/K
    parameter real vcore2 = 0.0;                       // V/K^2
    parameter real vcore3 = 0.0;                       // V/K^3

    // Divider, VREF over FB at select code 100000
    parameter real ratio0 = 1.917 from (1:inf);        // V/V
    parameter real ratio1 = 0.0;                       // 1/K
    parameter real ratio2 = 0.0;                       // 1/K^2

    // Divider, fall of FB over VREF for one step of the select code
    parameter real segment0 = 2e-3 from [0:inf);       // V/V
    parameter real segment1 = 0.0;                     // 1/K
    parameter real segment2 = 0.0;                     // 1/K^2

    // Systematic input offset of the buffer with the DAC at its exact centre
    parameter real vos0 = 0.0;                         // V
    parameter real vos1 = 0.0;                         // V/K
    parameter real vos2 = 0.0;                         // V/K^2

    // Input-referred DAC step, one code
    parameter real step0 = 0.58e-3 from (0:inf);       // V
    parameter real step1 = 0.0;                        // V/K
    parameter real step2 = 0.0;                        // V/K^2

    // Half-size source over one unit source
    parameter real half = 0.53 from [0:1];             // A/A

    // Readout inverter trip point
    parameter real trip0 = 0.75 from (0:inf);          // V
    parameter real trip1 = 0.0;                        // V/K
    parameter real trip2 = 0.0;                        // V/K^2

    // Calibration-state gain from the effective input to OUT
    parameter real gain0 = 3000.0 from (1:inf);        // V/V
    parameter real gain1 = 0.0;                        // 1/K
    parameter real gain2 = 0.0;                        // 1/K^2

    // Width of a logic transition at the pins and at the inverter
    parameter real vsharp = 5e-3 from (0:inf);         // V

    // Random parts of this instance, drawn by the bench
    (* type="instance" *) parameter real offset = 0.0;      // V, input offset
    (* type="instance" *) parameter real core_offset = 0.0; // V, added to VCORE
    (* type="instance" *) parameter real ratio_error = 0.0; // V/V, relative error of VREF over FB

    real dt, supply, cal, code, select;
    real vcore, ratio, segment, tap_ratio, vos, step, trip, gain;
    real dac, vin, fb, balance, swing, out, vref, cmpin;

    analog begin
        dt = $temperature - tref;
        supply = V(VDD, VSS);

        // Pins as logic levels
        cal = `level(V(CAL, VSS), supply, vsharp);
        code = 32.0 * `level(V(T5, VSS), supply, vsharp) + 16.0 * `level(V(T4, VSS), supply, vsharp)
             + 8.0 * `level(V(T3, VSS), supply, vsharp) + 4.0 * `level(V(T2, VSS), supply, vsharp)
             + 2.0 * `level(V(T1, VSS), supply, vsharp) + `level(V(T0, VSS), supply, vsharp);
        select = 32.0 * `level(V(VSEL5, VSS), supply, vsharp) + 16.0 * `level(V(VSEL4, VSS), supply, vsharp)
               + 8.0 * `level(V(VSEL3, VSS), supply, vsharp) + 4.0 * `level(V(VSEL2, VSS), supply, vsharp)
               + 2.0 * `level(V(VSEL1, VSS), supply, vsharp) + `level(V(VSEL0, VSS), supply, vsharp);

        // Block figures at this temperature
        vcore = vcore0 + dt * (vcore1 + dt * (vcore2 + dt * vcore3));
        ratio = ratio0 + dt * (ratio1 + dt * ratio2);
        segment = segment0 + dt * (segment1 + dt * segment2);
        vos = vos0 + dt * (vos1 + dt * vos2);
        step = step0 + dt * (step1 + dt * step2);
        trip = trip0 + dt * (trip1 + dt * trip2);
        gain = gain0 + dt * (gain1 + dt * gain2);

        // DAC, with the half-size source on the lowering side in calibration and on the raising side after it
        dac = step * (code - 31.5 + 0.5 * half * (1.0 - 2.0 * cal));

        // Effective input of the buffer with both inputs on VCORE
        vin = vos + offset + dac;

        // Closed loop balances where INP minus INN cancels vin. The tap sits one
        // segment lower for each step of the select code, which raises VREF.
        fb = vcore + core_offset + vin;
        tap_ratio = (1.0 + ratio_error) / (1.0 / ratio - segment * (select - 32.0));

        // Open-loop comparator about the mid-scale level of balance, limited to the rails.
        // The divider is off the inputs in calibration and both inputs sit on VCORE, so
        // neither the select code nor the instance's core and ratio errors move it.
        balance = ratio * (vcore + vin);
        swing = gain * vin;
        if (swing >= 0.0)
            out = balance + (supply - balance) * tanh(swing / (supply - balance));
        else
            out = balance + balance * tanh(swing / balance);

        vref = (1.0 - cal) * tap_ratio * fb + cal * out;
        cmpin = cal * out;

        V(VCORE, VSS) <+ vcore + core_offset;
        V(VREF, VSS) <+ vref;
        V(FB, VSS) <+ vref / tap_ratio;
        V(CMPIN, VSS) <+ cmpin;
        V(CMP, VSS) <+ supply * 0.5 * (1.0 - tanh((cmpin - trip) / vsharp));
    end
endmodule
