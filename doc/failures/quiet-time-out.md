# quiet bench: the chain run outlasts the sign-off's 30 minutes

**Seen:** in CI on the OTA with its wider common-mode range, the quiet bench at tt had not finished
after signoff's 30 minutes, and quiet_model_thr0 and quiet_model_thr1 gave no value there (an error,
which the pending list does not cover). In the full local `make signoff` just before, the same run
took 29 minutes.

**Cause:** one transient from power-up to the end of the third noise window (5.76 ms at a 0.2 us
noise step, about 200 000 points) ran alone in one thread while the rest of the sign-off loaded the
machine.

**Fix:** benches/quiet.py runs each noise window as a run of its own: the same deck to TNOISE
(calibration and the ramps at THR = 0 and 1), then the window's THR setting and its own slice of the
one noise record. The three runs go side by side with the comparator's deck; the longest is 2.66 ms.
`signoff sim signoff/slicer.toml quiet --corner tt` took 986 s with five other ngspice runs
on the machine. The thresholds (-0.050 and +0.019 mV) and the 28 edges at THR = 0 are those of the
single run; at THR = 1 it counts 95 edges against 58, where the window no longer follows 2 ms of the
first window's noise (ratio_thr1 0.45 against 0.27; both rows stay pending).
