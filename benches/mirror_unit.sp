mirror_unit: copy error of the OTA's CMFB mirror unit, against the unit it replaced
* A diode and its copy at the same 0.2 uA and drain voltage (VDD - 0.61 V, where the loads sit at
* ss_1v62_0c): copy_pct is the copy's current error in percent, for the OTA's unit (pfet_01v8_lvt
* W=0.42 L=4) and for the earlier W=1.54 L=1 unit of about the same gate area. Run with samples, the
* spread of each figure is the unit pair's sigma; vsg_v is the OTA unit's |VGS|.
vdd vdd 0 {vdd}

* OTA unit
ia da 0 200n
xa1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 ca da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vca ca 0 {vdd-0.61}

* earlier unit
ib db 0 200n
xb1 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
xb2 cb db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.54 L=1 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
vcb cb 0 {vdd-0.61}

.control
set num_threads=1
op
let copy_pct = (i(vca) / 200e-9 - 1) * 100
let copy_earlier_pct = (i(vcb) / 200e-9 - 1) * 100
let vsg_v = v(vdd) - v(da)
echo "copy_pct = $&copy_pct"
echo "copy_earlier_pct = $&copy_earlier_pct"
echo "vsg_v = $&vsg_v"
.endc
.end
