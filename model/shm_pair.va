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
    parameter real fhold = 1e3 from (0:inf);      // crossover of the hold, far below the IF, Hz

    real nvt, i1, i2, vif;

    analog begin
        nvt = n * $vt;

        // TWO EXPONENTIAL DEVICES ON ONE HELD CURRENT
        // I_k = (I_tot / 2) exp((v_k - Vt_k + v_hold) / (n V_T)). The hold settles where the
        // mean of I_1 + I_2 is I_tot, that is I_k = I_tot exp(v_k / n V_T) / < sum_j exp(v_j / n V_T) >.
        i1 = 0.5 * itot * exp((V(g1) + 0.5 * dvt + V(hold)) / nvt);
        i2 = 0.5 * itot * exp((V(g2) - 0.5 * dvt + V(hold)) / nvt);

        // IF NODE
        // The load brings I_tot in, the pair draws I_1 + I_2 out.
        vif = V(ifo, mid);
        I(ifo, mid) <+ vif / rif + cif * ddt(vif) + i1 + i2 - itot;

        // HOLD
        // d v_hold / dt = 2 pi f_hold (n V_T / (I_tot R_IF)) (V_IF - V_mid), a loop that crosses
        // over at f_hold. The node's capacitance is 1 nF, so the currents stay near the IF's.
        I(hold) <+ 1e-9 * ddt(V(hold)) - 1e-9 * `M_TWO_PI * fhold * nvt / (itot * rif) * vif;
    end
endmodule
