* gain_stage: DRAFT v1
.subckt gain_stage VDD VSS INP INN OUTP OUTN VREF VBN VBP CAL_SHORT CAL_RESET OTA_HOLD
Xota VDD VSS XP XN OUTP OUTN VREF VBN VBP OTA_HOLD OUTP OUTN ota
Xcap VDD VSS INP INN XP XN OUTP OUTN CAL_SHORT CAL_RESET cap_network
Cw_xp XP VSS 5f
Cw_xn XN VSS 5f
.ends gain_stage
