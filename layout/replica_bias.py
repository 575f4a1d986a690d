"""replica_bias: pfets in one row, nfets in another, the nets on met3 tracks between them, the
Miller capacitor to the right. The replica of stage 1 (XPRT, XPRA, XNRA, XNRT) is drawn in the
comparator's stage-1 fingers, unrotated like them."""

import gdstk

from comparator import STAGE1
from kit import M3, M4, channel, label, rect, via, wire, Row, Placed

DEVICES = {
    "rb_p_amp": ("pfet_01v8_lvt", {"w": 1, "l": 1, "viagl": 100}),
    "rb_n_unit": ("nfet_01v8", {"w": 2, "l": 2, "viagl": 100}),
    "rb_n_mirror": ("nfet_01v8", {"w": 1, "l": 2, "viagl": 100}),
    "rb_cc": ("cap_mim_m3_1", {"w": 15.5, "l": 15.5}),
}
DEVICES.update({f"rb_{key}": value for key, value in STAGE1.items()})
# fingers of each replica device: XPRT and XNRT carry a whole tail unit (W=2), the comparator's
# nfet tail half of one; the PCTL diode and the amplifier's tail are pfet units like XPRT
FINGERS = {"XPRT": ("rb_p_tail", 2), "XPRA": ("rb_p_in", 2), "XNRA": ("rb_n_in", 2), "XNRT": ("rb_n_tail", 4),
           "XPPC": ("rb_p_tail", 2), "XPAT1": ("rb_p_tail", 2), "XPAT2": ("rb_p_tail", 2)}
PORTS = ["VDD", "VSS", "VREF", "VBN", "NCTL", "PCTL", "REPO", "AIN"]


def mos(source, gate, drain, body):
    return {"left": source, "gate": gate, "right": drain, "body": body}


def fingers(devices, name, nets):
    key, count = FINGERS[name]
    return [(devices[key], nets)] * count


def draw(devices):
    cell = gdstk.Cell("replica_bias")
    d = devices
    top = Row(fingers(d, "XPPC", mos("VDD", "PCTL", "PCTL", "VDD"))
              + fingers(d, "XPRT", mos("VDD", "PCTL", "RSP", "VDD"))
              + fingers(d, "XPRA", mos("RSP", "VREF", "REPO", "RSP"))
              + fingers(d, "XPAT1", mos("VDD", "PCTL", "AT1", "VDD"))
              + fingers(d, "XPAT2", mos("AT1", "PCTL", "ATL", "VDD"))
              + [(d["rb_p_amp"], mos("ATL", "AIN", "AD", "ATL")),                  # XPA1
                 (d["rb_p_amp"], mos("ATL", "VREF", "NCTL", "ATL"))], gap=1.4)     # XPA2
    bottom = Row([(d["rb_n_unit"], mos("VSS", "VBN", "PCTL", "VSS"))]              # XNPC
                 + fingers(d, "XNRT", mos("VSS", "NCTL", "RSN", "VSS"))
                 + fingers(d, "XNRA", mos("RSN", "VREF", "REPO", "VSS"))
                 + [(d["rb_n_mirror"], mos("VSS", "AD", "AD", "VSS")),             # XNA1
                    (d["rb_n_mirror"], mos("VSS", "AD", "NCTL", "VSS"))], gap=1.0)  # XNA2
    routed = channel(cell, top, bottom, order=["VSS", "VBN", "RSN", "REPO", "NCTL", "AD", "PCTL", "VREF",
                                                "AIN", "ATL", "AT1", "RSP", "VDD"])
    tracks = routed["tracks"]

    # Miller capacitor: bottom plate (met3) on NCTL, top plate (met4) on REPO
    cap = d["rb_cc"]
    centre_y = (tracks["REPO"] + tracks["NCTL"]) / 2
    cap_x = routed["x1"] + 4.0 - cap.x0
    placed = Placed(cell, cap, cap_x, centre_y - (cap.y0 + cap.y1) / 2)
    _, (bx0, by0, bx1, by1) = placed.terminal("top")
    plate_left = cap_x + cap.x0
    def track_end(net):
        return max(s[0] for s in routed["stubs"] if s[3] == net)

    wire(cell, M3, [(track_end("NCTL"), tracks["NCTL"]), (plate_left + 1.0, tracks["NCTL"])], 0.4)
    x_via = plate_left - 1.5
    wire(cell, M3, [(track_end("REPO"), tracks["REPO"]), (x_via, tracks["REPO"])], 0.4)
    via(cell, M3, M4, x_via, tracks["REPO"])
    wire(cell, M4, [(x_via, tracks["REPO"]), (bx0 + 1.0, tracks["REPO"])], 0.6)

    for port in PORTS:
        xs = [s[0] for s in routed["stubs"] if s[3] == port]
        label(cell, M3, port, min(xs), tracks[port])
    return cell
