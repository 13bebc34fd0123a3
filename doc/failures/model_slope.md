# Model slope from a wide secant

The first model bench took n as the slope of the mean core current between two biases 60 mV apart with the LO running, as the shm_core bench does, and missed model_agreement at two corners. Model less transistors, HI gain, model bench at the five CI corners through signoff sim, extracted core: -0.50 dB (tt), +0.69 dB (ss_cold), -1.44 dB (ff_hot), -1.07 dB (slown_fastp_hot) and +0.28 dB (ff_hot_high_rc).

**Cause.** The two biases sat 100 and 40 mV under the LO-off bias for I_tot and spanned 65 to 156 uA at tt. The slope of the mean current steepens less than exponentially as the LO crest reaches moderate inversion, so the secant over that span differs from the slope at I_tot, by the most at the hot corners (3.28 against 2.87 at ff_hot). The model's g_mix is dI_mean/dV_B times I2(x)/I0(x), so both factors carried the error.

**Fix.** n is the local slope at I_tot, as its definition I_tot / (V_T dI_mean / dV_B) asks: the two wide biases only place VB near I_tot, and two more 5 mV either side of it give n. The errors became +0.09 to +0.80 dB in the release run of aab425a (note "Verilog-A model notes").
