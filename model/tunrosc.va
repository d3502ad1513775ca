// tunrosc behavioural model: period law of the extracted ring, phase integration, smooth CLK
`include "constants.vams"
`include "disciplines.vams"

module tunrosc(VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, CLK);
    inout VDD, VSS;
    input EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    output CLK;
    electrical VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, CLK;
    electrical phase;

    // period law, P = p0 (1 + a c + b c^2)(1 + v1 dV + v2 dV^2 + t1 dT + t2 dT^2 + x dV dT)(1 + cv c dV)
    // with dV = VDD - vnom and dT = temperature - tnom. The last factor is there
    // because the trim spans more of the period at a high supply, where the MOS
    // share of each stage delay is smaller. The defaults are the typical corner's
    // fit from the model bench on the extracted layout; each corner has its own set.
    parameter real p0 = 85.863e-9 from (0:inf); // period at code 0, vnom and tnom (s)
    parameter real a = 0.01402;                 // linear code term (1/code)
    parameter real b = -2.2345e-05;             // quadratic code term (1/code^2)
    parameter real v1 = -0.10663;               // supply slope (1/V)
    parameter real v2 = 0.54814;                // supply curvature (1/V^2)
    parameter real t1 = 0.00044947;             // temperature slope (1/K)
    parameter real t2 = 3.4921e-06;             // temperature curvature (1/K^2)
    parameter real x = 0.0019952;               // supply times temperature (1/(V K))
    parameter real cv = 0.0038096;              // code times supply (1/(code V))
    parameter real vnom = 1.8 from (0:inf);
    parameter real tnom = 27.0;

    // inputs and output
    parameter real vsmooth = 0.02 from (0:inf);     // width of the EN and TRIM thresholds (V)
    parameter real sharpness = 8.0 from (0:inf);    // CLK = VDD/2 (1 + tanh(sharpness sin(2 pi phase)))
    parameter real rout = 500.0 from (0:inf);       // CLK output resistance (ohm)
    parameter real irun = 9.36e-6 from [0:inf);     // supply current while running, tt (A)
    parameter real istop = 1.33e-9 from [0:inf);    // supply current with EN low (A)

    // The phase node holds cycles as volts across a scaled capacitance, so its
    // currents stay near those of the circuit around it.
    localparam real cphase = 1e-15;
    localparam real gleak = 1e-21;

    // With EN low the phase runs on until sin(2 pi phase) falls below -0.5, which
    // is past the falling edge. A pulse already begun is finished, and the ring
    // parks with CLK low, as the enable latch does in the circuit.
    localparam real park = -0.5;
    localparam real park_sharpness = 20.0;

    // The operating point holds the phase at the parked point, so CLK starts low.
    // OpenVAF's analysis("static") reads false in ngspice's operating point, so
    // the rate is held at zero while the time is zero.
    localparam real phase_park = 7.0 / 12.0;

    real supply, dv, dt, code, enable, period, angle, rate, run, level;

    analog begin
        supply = V(VDD, VSS);
        dv = supply - vnom;
        dt = $temperature - `P_CELSIUS0 - tnom;

        // code and enable at VDD/2
        code = 16.0 * 0.5 * (1 + tanh((V(TRIM4, VSS) - supply / 2) / vsmooth))
             + 8.0 * 0.5 * (1 + tanh((V(TRIM3, VSS) - supply / 2) / vsmooth))
             + 4.0 * 0.5 * (1 + tanh((V(TRIM2, VSS) - supply / 2) / vsmooth))
             + 2.0 * 0.5 * (1 + tanh((V(TRIM1, VSS) - supply / 2) / vsmooth))
             + 1.0 * 0.5 * (1 + tanh((V(TRIM0, VSS) - supply / 2) / vsmooth));
        enable = 0.5 * (1 + tanh((V(EN, VSS) - supply / 2) / vsmooth));

        // period law
        period = p0 * (1 + a * code + b * code * code)
                    * (1 + v1 * dv + v2 * dv * dv + t1 * dt + t2 * dt * dt + x * dv * dt)
                    * (1 + cv * code * dv);

        // phase rate, running or parking
        angle = 2 * `M_PI * (V(phase) + phase_park);
        run = 0.5 * (1 + tanh(park_sharpness * (sin(angle) - park)));
        rate = (enable + (1 - enable) * run) / period;
        if ($abstime <= 0)
            rate = 0;
        I(phase) <+ cphase * ddt(V(phase)) - cphase * rate + gleak * V(phase);

        // output and supply
        level = supply * 0.5 * (1 + tanh(sharpness * sin(angle)));
        I(CLK, VSS) <+ (V(CLK, VSS) - level) / rout;
        I(VDD, VSS) <+ irun * enable + istop * (1 - enable);
    end
endmodule
