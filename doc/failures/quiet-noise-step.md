# quiet bench: the transistors' count depends on noise above 1 MHz

**Seen:** with the noise waveform's step raised from 0.2 to 0.4 us (to halve the run time), the
quiet bench at tt counted 6 and 4 OUT edges in 2 ms at THR = 0 and 1, against 32 and 44 in 1 ms
with the 0.2 us step and the same model inputs. The model moved only from 51 to 38 edges a ms. At ss
and ff the counts fell the same way (4 and 6, 46 and 4 in 2 ms).

**Cause:** a 0.4 us step carries the density only up to 1.25 MHz, and its straight lines shape it by
sinc^4 from a few hundred kHz. The chain's gain falls above its 120 kHz pole, but its output noise
does not, so the comparator's input still carries noise up to a few MHz. The model filters that
noise through the chain's fitted poles and the comparator's first-stage pole and counts it as
nearly nothing. The transistors, however, toggle on it, so the first-stage pole does not describe
what the comparator does with noise near and above 1 MHz.

**Fix:** the step stays at 0.2 us (noise to 2.5 MHz), and the model bench's rate is stated as an
estimate that holds only for that injected spectrum. The count is not shown to converge in the step:
a run at 0.1 us was not made (about twice the time).
