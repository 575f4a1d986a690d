`timescale 1ns/1ps
// cal_fsm_cosim: cal_fsm packed into one input vector and one output vector for ngspice's XSPICE
// d_cosim with Icarus Verilog (simulation="ivlng"), as the chain benches' fixture instantiates it.
//
// ngspice maps the nodes of the A-device's lists onto the vectors MSB first (the first node is the
// vector's top bit), inputs and outputs alike. The fixture's lines
//   afsm [dclk drst den dcmp dovr dti5 dti4 dti3 dti2 dti1 dti0]
//        [dsh drs dho dt5 dt4 dt3 dt2 dt1 dt0 ddone] null fsm
// therefore give:
//   din[10] = clk      din[9] = rst_n   din[8] = en   din[7] = cmp   din[6] = trim_ovr
//   din[5:0] = trim_in[5:0]
//   dout[9] = cal_short   dout[8] = cal_reset   dout[7] = ota_hold   dout[6:1] = trim[5:0]
//   dout[0] = done
//
// The timescale line is required: the ivlng shim advances Icarus in ticks of the time unit, and
// without one the unit is 1 s, so Icarus never leaves time 0 in a microsecond transient and every
// output stays at d_cosim's initial 0.
//
// Inputs are read as 1 only when the bridge says 1 (x and z read as 0). The fixture's adc_bridge
// reports x while a node is between in_low (0.3 VDD) and in_high (0.7 VDD), so every CLK rise
// reaches Icarus as 0 -> x -> 1: two posedge events, and the logic would count each clock cycle
// twice (DONE at 59.5 us instead of 119.5 us). A kit input buffer switches once; reading x as 0 gives
// one rising edge at 0.7 VDD and one falling edge at 0.7 VDD. For RST_N and EN, x reads as reset
// asserted (safe); for the comparator, a mid-rail OUT at a sample reads as 0 (bit cleared), where
// the silicon's synchroniser would resolve to either level.
module cal_fsm_cosim (
    input  logic [10:0] din,
    output logic [9:0]  dout
);

    wire [10:0] din_b;  // din as a kit input buffer would pass it: x or z read as 0

    for (genvar i = 0; i < 11; i++) begin : g_in
        assign din_b[i] = (din[i] === 1'b1);
    end

    cal_fsm u_fsm (
        .clk       (din_b[10]),
        .rst_n     (din_b[9]),
        .en        (din_b[8]),
        .cmp       (din_b[7]),
        .trim_ovr  (din_b[6]),
        .trim_in   (din_b[5:0]),
        .cal_short (dout[9]),
        .cal_reset (dout[8]),
        .ota_hold  (dout[7]),
        .trim      (dout[6:1]),
        .done      (dout[0])
    );

endmodule
