# Model bench: the slow ramps through the stage's high-pass

**Seen:** with the pseudo-resistors across Cf (tau 1.4 to 1.8 ms), model_agreement at tt read
0.25 mV: the transistors' threshold at the calibrated code came out at -0.289 mV against the model's
-0.034 mV (the input at OUT's edges on the 400 us ramps, -0.376 mV up and -0.201 mV down). Shorter
ramps gave 0.18 mV (100 us) and 0.13 mV (40 us). A linear high-pass in the model, run on the same
recorded ramps, left 0.26 mV.

**Cause:** the high-pass leaves no threshold at DC. On ramps of +-4 mV the stage's output swings
+-80 mV, where the pseudo-resistors conduct exponentially and their replicas' gates lag, so the
baseline moves by tenths of a mV in a way that no linear high-pass follows.

**Fix:** the bench takes the transistors' threshold at the stage's output: vd at OUT's edges, less
vd at zero input before the first window, over the gain. That is the threshold for signals fast
against tau, which is what the model's thr(c) = (trip(c) - vd0) / A is. The input at the edges stays
printed as information. At tt: 0.029 mV.
