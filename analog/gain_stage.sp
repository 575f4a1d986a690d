.subckt gain_stage VDD VSS INP INN OUTP OUTN VREF VBN VBP CAL_SHORT CAL_RESET OTA_HOLD
* the OTA's CMFB senses its own outputs here (CMSP = OUTP, CMSN = OUTN: see analog/ota.sp)
Xota VDD VSS XP XN OUTP OUTN VREF VBN VBP OTA_HOLD OUTP OUTN ota
Xcap VDD VSS INP INN XP XN OUTP OUTN CAL_SHORT CAL_RESET VBP cap_network
* wire-load ESTIMATES: XP/XN run about 50 um of metal 2 from the Cin/Cf array to the OTA's input
* pair (0.1 fF/um with fringe); replaced by extraction once the stage is drawn
Cw_xp XP VSS 5f
Cw_xn XN VSS 5f
.ends gain_stage
