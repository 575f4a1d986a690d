* gain_stage: the gwaro-slicer's capacitive gain stage, a level above the leaves (instance list).
* V(OUTP) - V(OUTN) = +Cin/Cf (V(INP) - V(INN)) = about +19.7 (architecture, section 1): the OTA
* (analog/ota.sp) with the cap network (analog/cap_network.sp). The decks .include both leaves.
* Ports: VDD VSS INP INN OUTP OUTN VREF VBN VBP CAL_SHORT CAL_RESET OTA_HOLD (controls 1 = VDD).
* Closed loop from the detector's Thevenin source (scratch .ac, detector 300 kOhm || 1 pF, 30 fF on
* each output): 19.71 tt, 19.76 ss_1v62_0c, 19.61 ff_1v98_70c at 1 kHz (phase 0 deg); -3 dB at
* 120, 108, 133 kHz from the source (1.0, 0.88, 1.07 MHz from the pins).
.subckt gain_stage VDD VSS INP INN OUTP OUTN VREF VBN VBP CAL_SHORT CAL_RESET OTA_HOLD
* the OTA's CMFB senses its own outputs here (CMSP = OUTP, CMSN = OUTN: see analog/ota.sp)
Xota VDD VSS XP XN OUTP OUTN VREF VBN VBP OTA_HOLD OUTP OUTN ota
Xcap VDD VSS INP INN XP XN OUTP OUTN CAL_SHORT CAL_RESET cap_network
* wire-load ESTIMATES: XP/XN run about 50 um of metal 2 from the Cin/Cf array to the OTA's input
* pair (0.1 fF/um with fringe); replaced by extraction once the stage is drawn
Cw_xp XP VSS 5f
Cw_xn XN VSS 5f
.ends gain_stage
