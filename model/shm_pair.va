`include "disciplines.vams"
`include "constants.vams"

module shm_pair(g1, g2, hold, ifo, mid);
    inout g1, g2, hold, ifo, mid;
    electrical g1, g2, hold, ifo, mid;

    parameter real n = 2.6 from (0:inf);          // large-signal slope with the LO running
    parameter real itot = 80e-6 from (0:inf);     // total current that the servo holds, A
    parameter real dvt = 0;                       // threshold of device 2 less that of device 1, V
    parameter real rif = 42e3 from (0:inf);       // IF load with the LO running, ohm
    parameter real cif = 1e-12 from [0:inf);      // IF node capacitance with the LO running, F
    parameter real vkload = 0.09 from (0:inf);    // knee of the load's PMOS halves as the IF nears VDD, V
    parameter real vkcore = 0.12 from (0:inf);    // knee of the cascoded core as the IF nears VSS, V
    parameter real fhold = 1e3 from (0:inf);      // crossover of the hold, far below the IF, Hz

    real nvt, i1, i2, vif, sload, score, gmid;

    analog begin
        nvt = n * $vt;

        // TWO EXPONENTIAL DEVICES ON ONE HELD CURRENT
        // I_k = (I_tot / 2) exp((v_k - Vt_k + v_hold) / (n V_T)). The hold settles where the
        // mean of I_1 + I_2 is I_tot, that is I_k = I_tot exp(v_k / n V_T) / < sum_j exp(v_j / n V_T) >.
        i1 = 0.5 * itot * exp((V(g1) + 0.5 * dvt + V(hold)) / nvt);
        i2 = 0.5 * itot * exp((V(g2) - 0.5 * dvt + V(hold)) / nvt);

        // HEADROOM
        // Every terminal is referred to VSS, and VDD is twice mid. Each side of the IF leaves
        // saturation as a device in weak inversion does, its current falling as 1 - exp(-V_DS / V_k)
        // over the last few V_k of its headroom: the load's PMOS halves as the IF nears VDD, the
        // cascoded core as it nears VSS.
        sload = 1 - limexp(-(2 * V(mid) - V(ifo)) / vkload);
        score = 1 - limexp(-V(ifo) / vkcore);

        // IF NODE
        // The load brings I_tot in, the pair draws I_1 + I_2 out. rif comes from a probe at
        // mid-supply, which already sees the slope of both laws there, so that slope is taken
        // out of the linear part.
        gmid = itot * (exp(-V(mid) / vkload) / vkload + exp(-V(mid) / vkcore) / vkcore);
        vif = V(ifo, mid);
        I(ifo, mid) <+ vif * (1 / rif - gmid) + cif * ddt(vif) + (i1 + i2) * score - itot * sload;

        // HOLD
        // d v_hold / dt = 2 pi f_hold (n V_T / (I_tot R_IF)) (V_IF - V_mid), a loop that crosses
        // over at f_hold. The node's capacitance is 1 nF, so the currents stay near the IF's.
        I(hold) <+ 1e-9 * ddt(V(hold)) - 1e-9 * `M_TWO_PI * fhold * nvt / (itot * rif) * vif;
    end
endmodule
