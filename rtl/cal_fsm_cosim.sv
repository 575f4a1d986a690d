`timescale 1ns/1ps
// cal_fsm packed into one input and one output vector for ngspice's d_cosim (Icarus, ivlng).

// ngspice maps an A-device's node list onto a vector MSB first, so the fixture's first node is
// din[14] (clk), then rst_n, en, cmp, trim_ovr, trim_in[5:0] and thr[3:0]; dout is cal_short,
// cal_reset, ota_hold, trim[5:0], done, thr_sat. The timescale line is needed: without one the ivlng
// shim steps Icarus in seconds and the outputs stay at 0. The adc bridge reports x between its
// thresholds, so x and z read as 0 here; otherwise each CLK rise would reach Icarus as two posedge
// events.
module cal_fsm_cosim (
    input  logic [14:0] din,
    output logic [10:0] dout
);

    wire [14:0] din_b;  // din as a kit input buffer would pass it: x or z read as 0

    for (genvar i = 0; i < 15; i++) begin : g_in
        assign din_b[i] = (din[i] === 1'b1);
    end

    cal_fsm u_fsm (
        .clk       (din_b[14]),
        .rst_n     (din_b[13]),
        .en        (din_b[12]),
        .cmp       (din_b[11]),
        .trim_ovr  (din_b[10]),
        .trim_in   (din_b[9:4]),
        .thr       (din_b[3:0]),
        .cal_short (dout[10]),
        .cal_reset (dout[9]),
        .ota_hold  (dout[8]),
        .trim      (dout[7:2]),
        .done      (dout[1]),
        .thr_sat   (dout[0])
    );

endmodule
