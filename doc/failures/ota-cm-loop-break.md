# OTA: the CMFB loop was not broken at the OTA's outputs

**Seen:** the first benches/cm_loop.sp gave |T| = 0.025 at 10 Hz with a phase of 180 deg: no loop gain.

**Cause:** the CMFB's sense resistors were tied to OUTP/OUTN inside the OTA, so the CMFB loop closed
on the OTA's side of the break; the injection at the OTA's pins saw only the weak common-mode path
through the cap network.

**Fix:** the sense resistors' far ends are ports of the OTA, CMSP and CMSN (added after HOLD, the
architecture's Blocks table allows a block to add a port). gain_stage ties CMSP to OUTP and CMSN to
OUTN; both loop benches tie them to the nets beyond the break, so the break opens the differential
loop (through Cf) and the CMFB loop (through the sense resistors) at the same point. The CM loop then
measures a low-frequency |T| of 790 to 1500 over the corners (final design).
