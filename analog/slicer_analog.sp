.subckt slicer_analog VDD VSS INP INN VREF IBIAS OUT CAL_SHORT CAL_RESET OTA_HOLD T5 T4 T3 T2 T1 T0
Xbias  VDD VSS IBIAS VBN VBP bias
Xgain  VDD VSS INP INN OUTP OUTN VREF VBN VBP CAL_SHORT CAL_RESET OTA_HOLD gain_stage
Xrep   VDD VSS VREF VBN NCTL PCTL REPO REPO replica_bias
Xcmp   VDD VSS OUTP OUTN OUT TP TN NCTL PCTL VREF TP TN comparator
Xdac   VDD VSS VBN T0 T1 T2 T3 T4 T5 TP TN trim_dac
* wire-load estimates of the nets between blocks, 0.1 fF/um of met3 with its fringe: the stage outputs
* about 100 um from the gain stage to the comparator; NCTL, PCTL and the TP/TN runs (with their ties to
* CMSP/CMSN) from the lengths of the core's floorplan (layout/floorplan.py, tests/test_floorplan.py)
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_nctl NCTL VSS 4f
Cw_pctl PCTL VSS 5f
Cw_tp TP VSS 12f
Cw_tn TN VSS 13f
.ends slicer_analog
