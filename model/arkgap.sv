// arkgap real-number model

`timescale 1ns/1ps

module arkgap (
    input  real        vdda,
    input  real        temp,
    input  logic [6:0] trim,
    input  logic       test_en,
    output real        vref,
    output real        atest
);

    `include "arkgap_params.svh"

    localparam real BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19;
    localparam real KELVIN = 273.15;
    localparam real T_RUN = 27.0;

    // Below this supply the model gives no output; it is a power-good level, not a fitted dropout
    localparam real VDDA_ON = 2.3;

    real dt, vt;
    real rppd, r1, r2a, r2b, rt, rb, rladder, rdummy;
    real error, leak, dummy_leak;
    real ia, ib, ia_run, ib_run;
    real vbe1, dvbe, vtop, vcore, vout;
    real icomp, t_on, vptat;

    always @* begin
        dt = temp - T_RUN;
        vt = BOLTZMANN_OVER_Q * (temp + KELVIN);

        // Resistors, one rppd temperature law
        rppd = 1.0 + RPPD_TC1 * dt + RPPD_TC2 * dt * dt;
        r1 = R1_0 * rppd;
        r2a = R2A_0 * rppd;
        r2b = R2B_0 * rppd;
        rt = RT_0 * rppd;
        rb = RB_0 * rppd;

        // Ladder: one fine segment a code, plus the conducting switch pair
        rladder = trim * RSTEP_0 * rppd
                + RSW_0 + RSW_1 * dt + RSW_2 * dt * dt + RSW_V * (vdda - VDDA_0);
        rdummy = RDUM_0 + RDUM_1 * dt + RDUM_2 * dt * dt + RDUM_V * (vdda - VDDA_0);

        // Junction leakage into the B string and the dummy pair
        leak = (LEAK_0 + LEAK_1 * dt + LEAK_2 * dt * dt + LEAK_3 * dt * dt * dt) * (1.0 + LEAK_V * (vdda - VDDA_0));
        dummy_leak = (DLEAK_0 + DLEAK_1 * dt + DLEAK_2 * dt * dt + DLEAK_3 * dt * dt * dt) * (1.0 + DLEAK_V * (vdda - VDDA_0));

        // Amplifier's input error, A less B
        error = ERR_0 + ERR_1 * dt + ERR_2 * dt * dt + ERR_V * (vdda - VDDA_0);

        // Diode currents: the diodes as run at the npn_array's currents, moved by log-current terms
        ia_run = IA_RUN * (temp + KELVIN) / (T_RUN + KELVIN);
        ib_run = IB_RUN * (temp + KELVIN) / (T_RUN + KELVIN);
        ia = ia_run;
        ib = ib_run;
        repeat (6) begin
            dvbe = DVBE_0 + DVBE_1 * dt + DVBE_2 * dt * dt + DVBE_3 * dt * dt * dt
                 + (N1_0 + N1_1 * dt) * vt * $ln(ia / ia_run)
                 - (N8_0 + N8_1 * dt) * vt * $ln(ib / ib_run);
            ib = (dvbe - error) / r1;
            ia = dummy_leak + ((r2b + rladder) * (ib - leak) - error) / (r2a + rdummy);
        end
        vbe1 = VBE1_0 + VBE1_1 * dt + VBE1_2 * dt * dt + VBE1_3 * dt * dt * dt
             + (N1_0 + N1_1 * dt) * vt * $ln(ia / ia_run);

        // Core top and output without the curvature current
        vtop = vbe1 + (r2a + rdummy) * (ia - dummy_leak);
        vcore = vtop * (1.0 + rt / rb) + rt * (ia - dummy_leak + ib - leak);

        // Curvature current: a cubic above its turn-on, which I_REF moves with vref; off in test mode
        vout = vcore;
        repeat (2) begin
            t_on = T_ON + T_ON_V * (vout - VREF_CHAIN);
            if (test_en) begin
                icomp = 0.0;
            end else if (temp > t_on) begin
                icomp = ICOMP_FLOOR + ICOMP_1 * (temp - t_on) + ICOMP_2 * (temp - t_on) ** 2
                      + ICOMP_3 * (temp - t_on) ** 3;
            end else begin
                icomp = ICOMP_FLOOR;
            end
            vout = vcore + rt * icomp;
        end
        vref = vout;

        // Test output: V_PTAT in test mode, nothing otherwise
        vptat = VPTAT_0 + VPTAT_1 * dt + VPTAT_2 * dt * dt;
        atest = test_en ? vptat : 0.0;

        // Unknown inputs and a missing supply
        if ((^{trim, test_en}) === 1'bx) begin
            vref = 0.0 / 0.0;
            atest = 0.0 / 0.0;
        end else if (vdda < VDDA_ON) begin
            vref = 0.0;
            atest = 0.0;
        end
    end

endmodule
