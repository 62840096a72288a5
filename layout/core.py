# ----------------------------------------------------------------------------
# core.py   gdstk layout of the drawn bandgap and buffer cells
# ----------------------------------------------------------------------------
# Device geometry follows the kit's KLayout PCell code in
# $PDK_ROOT/sky130A/libs.tech/klayout/pymacros/cells: draw_fet.py (diffusion,
# gate end caps, contact enclosures, implants, LVT marker), res_poly_child.py
# (res_high_po heads, RPM, NPC and P+ implant), draw_cap.py (cap_mim_m3_1 plate
# enclosures), vias.py and layers_def.py (cuts, enclosures, layer numbers).
# The pnp is the kit's fixed layout fixed_devices/bjt/pnp/
# sky130_fd_pr__pnp_05v5_W3p40L3p40.gds, read and placed as a cell.
import math
import os
import sys

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PNP_GDS = (PDK_ROOT + "/sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/"
           "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")

# ---- Layers -------------------------------------------------------------------
LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "via1":    (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
    "hvtp":    (78, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

METALS = ["li", "m1", "m2", "m3", "m4"]
CUT = [("mcon", 0.17), ("via1", 0.15), ("via2", 0.20), ("via3", 0.20)]   # above METALS[i]
PAD = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.40, "m4": 0.40}
GRID = 0.005


# ---- Shapes -------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cuts(cell, layer, box, size, space):
    """Centred array of square cuts inside box."""
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def hwire(cell, layer, x0, x1, y, width):
    x0, x1 = sorted((x0, x1))
    return rect(cell, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    y0, y1 = sorted((y0, y1))
    return rect(cell, layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def via(cell, x, y, lower, upper):
    """Stack of single cuts from metal lower to metal upper, centred on (x, y)."""
    x, y = snap(x), snap(y)
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        half = PAD[METALS[level]] / 2
        rect(cell, METALS[level], x - half, y - half, x + half, y + half)
    for level in range(first, last):
        layer, size = CUT[level]
        rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


# ---- Devices ------------------------------------------------------------------
SD = 0.29          # source and drain length, as in the kit's PCell
GATE_GAP = 0.35    # gate contact to diffusion
HEAD = 0.33        # narrowest gate contact head
RES_SLOT = 2.0     # poly resistor contact, licon.1c
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7


def contact_column(cell, x0, x1, y0, y1):
    """Licon, li and mcon column on a diffusion strip, met1 strip on top."""
    cx = snap((x0 + x1) / 2)
    cuts(cell, "licon", (cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06), 0.17, 0.17)
    li = rect(cell, "li", cx - 0.085, y0 + 0.02, cx + 0.085, y1 - 0.02)
    cuts(cell, "mcon", (li[0], li[1] + 0.04, li[2], li[3] - 0.04), 0.17, 0.19)
    return rect(cell, "m1", cx - 0.145, min(y0 + 0.05, (y0 + y1) / 2 - 0.16),
                cx + 0.145, max(y1 - 0.05, (y0 + y1) / 2 + 0.16))


def mos(cell, x, y, w, l, model):
    """One finger, source at the left, drain at the right, gate contact row on top.

    Returns the met1 boxes of s, d and g."""
    pmos = "pfet" in model
    x1 = x + SD + l + SD
    diff = rect(cell, "diff", x, y, x1, y + w)
    gx0, gx1 = x + SD, x + SD + l
    cy0, cy1 = y + w + GATE_GAP, y + w + GATE_GAP + 0.17
    rect(cell, "poly", gx0, y - 0.13, gx1, cy1 + 0.08)

    # a gate shorter than its contact gets a wider head
    hx0, hx1 = gx0, gx1
    if l < HEAD:
        hx0, hx1 = gx0 + l / 2 - HEAD / 2, gx0 + l / 2 + HEAD / 2
        rect(cell, "poly", hx0, cy0 - 0.08, hx1, cy1 + 0.08)
    cuts(cell, "licon", (hx0 + 0.05, cy0, hx1 - 0.05, cy1), 0.17, 0.17)
    rect(cell, "npc", hx0 - 0.1, cy0 - 0.1, hx1 + 0.1, cy1 + 0.1)
    li = rect(cell, "li", hx0, cy0 - 0.08, hx1, cy1 + 0.08)
    cuts(cell, "mcon", (li[0] + 0.04, li[1], li[2] - 0.04, li[3]), 0.17, 0.19)
    g = rect(cell, "m1", hx0, cy0 - 0.075, hx1, cy1 + 0.075)
    s = contact_column(cell, x, x + SD - 0.005, y, y + w)
    d = contact_column(cell, x1 - SD + 0.005, x1, y, y + w)
    rect(cell, "psdm" if pmos else "nsdm", *grow(diff, 0.125))
    if pmos:
        rect(cell, "nwell", *grow(diff, 0.2))
    if model.endswith("lvt"):
        rect(cell, "lvtn", *grow(diff, 0.18))
    if model.endswith("hvt"):
        rect(cell, "hvtp", *grow(diff, 0.18))
    return {"s": s, "d": d, "g": g}


def tap(cell, x0, y0, x1, y1, well):
    """Substrate (p) or nwell (n) tap strip with its contacts up to met1."""
    box = rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm" if well == "n" else "psdm", *grow(box, 0.125))
    if well == "n":
        rect(cell, "nwell", *grow(box, 0.2))
    inner = grow(box, -0.12)
    cuts(cell, "licon", inner, 0.17, 0.17)
    li = rect(cell, "li", *grow(box, -0.04))
    cuts(cell, "mcon", grow(li, -0.05), 0.17, 0.19)
    return rect(cell, "m1", *grow(box, -0.02))


def guard_ring(cell, inner, width, well):
    """Tap ring around inner; returns its met1 sides (bottom, top, left, right)."""
    outer = grow(inner, width)
    sides = [tap(cell, outer[0], outer[1], outer[2], inner[1], well),
             tap(cell, outer[0], inner[3], outer[2], outer[3], well),
             tap(cell, outer[0], inner[1], inner[0], inner[3], well),
             tap(cell, inner[2], inner[1], outer[2], inner[3], well)]
    # close the li and met1 corners
    for x_left, x_right in ((outer[0], inner[0]), (inner[2], outer[2])):
        rect(cell, "li", x_left + 0.04, outer[1] + 0.04, x_right - 0.04, outer[3] - 0.04)
        rect(cell, "m1", x_left + 0.02, outer[1] + 0.02, x_right - 0.02, outer[3] - 0.02)
    return sides


def pnp(cell, lib, x, y):
    """The kit's pnp, base and collector rings contacted along its bottom side.

    Returns the emitter centre and the met1 band over both rings."""
    if PNP not in [c.name for c in lib.cells]:
        for kit_cell in gdstk.read_gds(PNP_GDS).cells:
            lib.add(kit_cell)
    cell.add(gdstk.Reference(lib[PNP], (x, y)))
    cuts(cell, "mcon", (x + 1.5, y + 0.295, x + 5.2, y + 0.465), 0.17, 0.19)
    cuts(cell, "mcon", (x + 1.5, y + 1.04, x + 5.2, y + 1.21), 0.17, 0.19)
    return (x + PNP_SIZE / 2, y + PNP_SIZE / 2), (y + 0.2, y + 1.3)


def res_unit(cell, x, y, length):
    """res_high_po_0p35 bar, body from y to y + length; returns the met1 of both heads."""
    rect(cell, "poly", x - 0.175, y - RES_SLOT - 0.08, x + 0.175, y + length + RES_SLOT + 0.08)
    rect(cell, "polyres", x - 0.175, y, x + 0.175, y + length)
    heads = []
    for y0, y1 in ((y - RES_SLOT, y), (y + length, y + length + RES_SLOT)):
        rect(cell, "licon", x - 0.095, y0, x + 0.095, y1)
        rect(cell, "li", x - 0.175, y0, x + 0.175, y1)
        cuts(cell, "mcon", (x - 0.085, y0 + 0.03, x + 0.085, y1 - 0.03), 0.17, 0.19)
        heads.append(rect(cell, "m1", x - 0.145, y0, x + 0.145, y1))
    return heads


def mim(cell, x0, y0, w, l):
    """cap_mim_m3_1 with met3 bottom and met4 top.

    Returns where a strap may land on the bottom plate and on the top tab, as (y, x0, x1)."""
    capm = rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    rect(cell, "m3", *grow(capm, 0.2))
    rect(cell, "m4", *grow(capm, -0.2))
    pitch = 4.0
    nx, ny = int((w - 1.0) / pitch) + 1, int((l - 1.0) / pitch) + 1
    for i in range(nx):
        for j in range(ny):
            cx = x0 + (w - (nx - 1) * pitch) / 2 + i * pitch
            cy = y0 + (l - (ny - 1) * pitch) / 2 + j * pitch
            rect(cell, "via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    # top plate leaves on met4, lands on met3 well clear of the plate
    tx, ty = x0 + w / 2, y0 - 4.0
    rect(cell, "m4", tx - 0.4, ty, tx + 0.4, y0 + 1.0)
    via(cell, tx, ty, "m3", "m4")
    return {"bottom": (y0 + 1.0, x0 + 1.0, x0 + w - 1.0), "top": (ty, tx, tx)}


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# ---- bg_startup ---------------------------------------------------------------
def bg_startup(lib):
    cell = lib.new_cell("bg_startup")
    pfet, nfet = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"

    # pfets in one nwell, tap below: the replica, the kick's coupling device
    # and pull-up, the vref sense pair and the pg clamp
    vdd_tap = tap(cell, -20.0, 0, 24.58, 0.41, "n")
    xpr = mos(cell, -20.0, 1.0, 2.2, 4.4, "sky130_fd_pr__pfet_01v8")
    xcp = mos(cell, -14.0, 1.0, 4, 4, "sky130_fd_pr__pfet_01v8")
    xpg = mos(cell, -8.0, 1.0, 0.42, 1, pfet)
    xpd = mos(cell, 0, 1.0, 0.42, 20, pfet)
    xpu = mos(cell, 0, 2.6, 0.42, 20, pfet)
    xpc = mos(cell, 22.0, 1.0, 0.84, 2, "sky130_fd_pr__pfet_01v8_hvt")
    rect(cell, "nwell", -20.2, -0.2, 24.78, 5.2)

    # nfets in one row, substrate tap below
    xnj = mos(cell, -36.0, -2.0, 0.42, 4, nfet)
    xnk = mos(cell, -30.0, -2.0, 0.42, 8, nfet)
    xnd = mos(cell, -20.0, -2.0, 0.42, 8, nfet)
    xnc = mos(cell, -10.0, -2.0, 0.42, 8, nfet)
    xns = mos(cell, 0, -2.0, 0.42, 8, nfet)
    xni = mos(cell, 10.0, -2.0, 0.42, 4, nfet)
    vss_tap = tap(cell, -36.0, -3.0, 14.58, -2.59, "p")

    # vdd: diode source, replica source, both sides of the coupling device
    for box in (xpd["s"], xpr["s"], xcp["s"], xcp["d"]):
        rect(cell, "m1", box[0], vdd_tap[1], box[2], box[3])

    # top: diode gate, diode drain, pull-up source
    g = xpd["g"]
    rect(cell, "m1", xpu["s"][0], g[1], xpd["d"][2], g[3])
    rect(cell, "m1", xpd["d"][0], xpd["d"][1], xpd["d"][2], g[3])
    rect(cell, "m1", xpu["s"][0], g[1], xpu["s"][2], xpu["s"][3])

    # vss
    for device in (xnj, xnk, xnd, xnc, xni):
        rect(cell, "m1", device["s"][0], vss_tap[1], device["s"][2], device["s"][3])

    # mid: the current sense's drain meets the vref sense's left side
    rect(cell, "m1", xnc["d"][0], xnc["d"][1], xns["s"][2], xnc["d"][3])

    # nd: diode drain and the gate row shared by release, diode and current
    # sense, up on met2 to the replica's drain
    rect(cell, "m1", xnd["d"][0], xnd["d"][1], xnd["d"][2], xnd["g"][3])
    rect(cell, "m1", xnk["g"][0], xnk["g"][1], xnc["g"][0], xnk["g"][3])
    xr = center(xpr["d"])[0]
    yr = xpr["d"][1] + 0.5
    yn_gate = center(xnd["g"])[1]
    via(cell, xr, yr, "m1", "m2")
    via(cell, xr, yn_gate, "m1", "m2")
    vwire(cell, "m2", xr, yn_gate, yr, 0.3)

    # sense: pull-up drain, sense drain, injector gate
    xd, yd = center(xpu["d"])
    xg, yg = xni["g"][2] - 0.3, center(xni["g"])[1]
    xs, ys = center(xns["d"])
    via(cell, xd, yd, "m1", "m2")
    via(cell, xg, yg, "m1", "m2")
    via(cell, xs, ys, "m1", "m2")
    vwire(cell, "m2", xd, yd, yg, 0.3)
    hwire(cell, "m2", xs, xd, yg, 0.3)
    vwire(cell, "m2", xs, ys, yg, 0.3)

    # vref: the sense gate rows, on to the clamp source and the kick pull-up's
    # gate
    xv = 4.0
    yu, yn = center(xpu["g"])[1], center(xns["g"])[1]
    via(cell, xv, yu, "m1", "m2")
    via(cell, xv, yn, "m1", "m2")
    vwire(cell, "m2", xv, yn, yu, 0.3)
    xc, yc = center(xpc["s"])
    hwire(cell, "m2", xv, xc, yu, 0.3)
    via(cell, xc, yc, "m1", "m2")
    vwire(cell, "m2", xc, yc, yu, 0.3)
    xq, yq = center(xpg["g"])
    hwire(cell, "m2", xq, xv, yu, 0.3)
    via(cell, xq, yq, "m1", "m2")
    vwire(cell, "m2", xq, yq, yu, 0.3)

    # kick on met3, over the nd and vref wires: pull-up drain, coupling gate,
    # release drain, second injector gate
    xk, yk = center(xpg["d"])
    xw, yw = xcp["g"][0] + 2.0, center(xcp["g"])[1]
    xl, yl = center(xnk["d"])
    xj, yj = center(xnj["g"])
    ylane = yj + 0.3
    for x, y in ((xk, yk), (xw, yw), (xl, yl), (xj, yj)):
        via(cell, x, y, "m1", "m3")
    vwire(cell, "m3", xk, ylane, yw, 0.3)
    hwire(cell, "m3", xw, xk, yw, 0.3)
    hwire(cell, "m3", xj, xk, ylane, 0.3)
    vwire(cell, "m3", xl, yl, ylane, 0.3)
    vwire(cell, "m3", xj, yj, ylane, 0.3)

    # pg: clamp gate and drain, under the sense wire to the injector drain,
    # and over the top to the replica's gate, the kick pull-up's source and
    # the second injector's drain
    rect(cell, "m1", xpc["d"][0], xpc["d"][1], xpc["d"][2], xpc["g"][3])
    rect(cell, "m1", xpc["g"][0], xpc["g"][1], xpc["d"][2], xpc["g"][3])
    xp, yp = center(xpc["d"])
    xi, yi = center(xni["d"])
    xt, yt = center(xpr["g"])
    xf, yf = center(xpg["s"])
    xo, yo = center(xnj["d"])
    ytop = yw + 1.0
    for x, y in ((xp, yp), (xi, yi), (xt, yt), (xf, yf), (xo, yo)):
        via(cell, x, y, "m1", "m2")
    vwire(cell, "m2", xp, yi, ytop, 0.3)
    hwire(cell, "m2", xi, xp, yi, 0.3)
    hwire(cell, "m2", xo, xp, ytop, 0.3)
    for x, y in ((xt, yt), (xf, yf), (xo, yo)):
        vwire(cell, "m2", x, y, ytop, 0.3)

    # ports
    label(cell, "m1", "vdd", *center(vdd_tap))
    label(cell, "m1", "vss", *center(vss_tap))
    label(cell, "m2", "vref", xv, (yu + yn) / 2)
    label(cell, "m1", "pg", *center(xni["d"]))
    return cell


# ---- Blocks -------------------------------------------------------------------
ROW_PITCH = 0.6    # diffusion gap between fingers of a row
BUS_PITCH = 0.9


def device_row(cell, x0, y0, slots, w, l, model):
    """Fingers side by side with met2 buses over them; slots are (drain, gate, source).

    Returns the buses as net -> list of (layer, y, x0, x1), x0..x1 where a strap may land."""
    pmos = "pfet" in model
    pitch = SD + l + SD + ROW_PITCH
    devices = [mos(cell, x0 + i * pitch, y0, w, l, model) for i in range(len(slots))]
    x1 = x0 + len(slots) * pitch - ROW_PITCH

    # buses over the diffusion for drains and sources, above the gates for gates
    strip_nets, gate_nets = [], []
    for drain, gate, source in slots:
        for net in (source, drain):
            if net not in strip_nets:
                strip_nets.append(net)
        if gate not in (drain, source) and gate not in gate_nets:
            gate_nets.append(gate)
    bus_y = {net: y0 + 0.5 + BUS_PITCH * j for j, net in enumerate(strip_nets)}
    assert max(bus_y.values()) < y0 + w - 0.4, "too many buses for the finger width"
    gate_top = devices[0]["g"][3]
    gate_y = {net: gate_top + 0.6 + BUS_PITCH * j for j, net in enumerate(gate_nets)}

    for device, (drain, gate, source) in zip(devices, slots):
        for key, net in (("s", source), ("d", drain)):
            via(cell, center(device[key])[0], bus_y[net], "m1", "m2")
        g = device["g"]
        if gate == source:
            strip = device["s"]
            rect(cell, "m1", strip[0], strip[1], strip[2], g[3])
            rect(cell, "m1", strip[0], g[1], g[2], g[3])
        if gate == drain:
            strip = device["d"]
            rect(cell, "m1", strip[0], strip[1], strip[2], g[3])
            rect(cell, "m1", g[0], g[1], strip[2], g[3])
        if gate not in (drain, source):
            gx = center(g)[0]
            rect(cell, "m1", gx - 0.145, g[1], gx + 0.145, gate_y[gate])
            via(cell, gx, gate_y[gate], "m1", "m2")

    buses = {}
    for net, y in list(bus_y.items()) + list(gate_y.items()):
        hwire(cell, "m2", x0, x1, y, 0.3)
        buses.setdefault(net, []).append(("m2", y, x0 + 1.0, x1 - 1.0))

    rect(cell, "psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)

    # well taps below the fingers, and above the gate buses where a finger is
    # wide enough to break the 15 um latch-up distance from the lower one
    supply = "vdd" if pmos else "vss"
    well = "n" if pmos else "p"
    top = (max(gate_y.values()) if gate_y else gate_top) + 0.6
    taps = [tap(cell, x0, y0 - 1.2, x1, y0 - 0.79, well)]
    if w > 12:
        taps.append(tap(cell, x0, top, x1, top + 0.41, well))
        top += 0.41
    for box in taps:
        buses.setdefault(supply, []).append(("m1", center(box)[1], x0 + 1.0, x1 - 1.0))
    if pmos:
        rect(cell, "nwell", x0 - 0.3, y0 - 1.5, x1 + 0.3, top + 0.3)
    return buses, (x0, y0 - 1.5, x1, top + 0.3)


PNP_PITCH = 7.0


def pnp_array(cell, lib, x0, y0, centre_net, outer_net):
    """3 x 3 pnp in a substrate guard ring, the centre device on its own emitter net."""
    size = 2 * PNP_PITCH + PNP_SIZE
    emitters, bands = {}, {}
    for i in range(3):
        for j in range(3):
            emitters[i, j], bands[j] = pnp(cell, lib, x0 + i * PNP_PITCH, y0 + j * PNP_PITCH)

    # implant across the gaps between devices
    gap = PNP_PITCH - PNP_SIZE
    for k in (1, 2):
        edge = k * PNP_PITCH - gap
        rect(cell, "psdm", x0 + edge, y0, x0 + edge + gap, y0 + size)
        rect(cell, "psdm", x0, y0 + edge, x0 + size, y0 + edge + gap)

    # guard ring, and a vss band along each row joining it
    inner = (x0 - 1.0, y0 - 1.0, x0 + size + 1.0, y0 + size + 1.0)
    ring = guard_ring(cell, inner, 0.5, "p")
    for band_y0, band_y1 in bands.values():
        rect(cell, "m1", ring[2][0], band_y0, ring[3][2], band_y1)

    # emitters: centre up to met3, the ring of eight on met2
    cx, cy = emitters[1, 1]
    via(cell, cx, cy, "m1", "m3")
    for (i, j), (ex, ey) in emitters.items():
        if (i, j) != (1, 1):
            via(cell, ex, ey, "m1", "m2")
    left, right = emitters[0, 0][0], emitters[2, 0][0]
    bottom, top = emitters[0, 0][1], emitters[0, 2][1]
    for y in (bottom, top):
        hwire(cell, "m2", left, right, y, 0.4)
    for x in (left, right):
        vwire(cell, "m2", x, bottom, top, 0.4)

    attach = {centre_net: [("m3", cy, cx, cx)],
              outer_net: [("m2", bottom, left + 3.0, right - 3.0)],
              "vss": [("m1", center(ring[0])[1], x0 + 12.0, x0 + 15.0)]}
    return attach, grow(inner, 0.5)


# ---- Resistor array -----------------------------------------------------------
RES_L = 100.0
RES_PITCH = 1.2
TRACK = 0.8
RES_COLUMNS = 51            # 24 active either side of a centre dummy, a dummy at each end
RES_NAMES = ("a", "b", "c")  # R2, R2', R3


def res_pattern():
    """Place R2 (a), R2' (b) and R3 (c) on 3 rows x 48 columns, each centroid at the centre.

    Coordinates are (X, Y) with X = -24..24 (0 a dummy column) and Y = -1..1.
    R2 and R2' each take one zero-sum triple, the rest go in point-symmetric pairs."""
    place = {(-1, 1): "a", (-1, -1): "a", (2, 0): "a",
             (1, -1): "b", (1, 1): "b", (-2, 0): "b"}
    for y in (-1, 0, 1):
        place[3, y] = place[-3, -y] = "c"
    turn = 0
    for x in range(1, 25):
        for y in (-1, 0, 1):
            if (x, y) in place:
                continue
            place[x, y] = place[-x, -y] = "ab"[turn % 2]
            turn += 1
    return place


def res_array(lib, ends):
    """Three rows of unit bars in series chains; ends maps each resistor to its (first, last) net.

    Returns the cell and its exits on met2 at the right edge as (net, y)."""
    cell = lib.new_cell("bg_core_res")
    place = res_pattern()
    column_x = [c * RES_PITCH for c in range(RES_COLUMNS)]
    x_last = column_x[-1]
    lanes_left = [-1.5 - 0.9 * m for m in range(4)]
    lanes_right = [x_last + 1.5 + 0.9 * m for m in range(4)]
    edge = lanes_right[-1] + 1.2

    # channels and rows, bottom up; a channel's lower tracks serve the heads below it
    tracks = {}
    for k, name in enumerate([("B", 0, r) for r in RES_NAMES] + [("vss", 0)]):
        tracks[name] = -RES_SLOT - TRACK * (k + 1)
    ptap_y = tracks[("vss", 0)] - TRACK
    row_y = [0.0]
    for row in (1, 2, 3):
        names = [("T", row - 1, r) for r in RES_NAMES]
        if row == 3:
            names += [("E", "t", r) for r in RES_NAMES] + [("vss", 3)]
        else:
            # Row 1's channel keeps empty slots as deep as row 2's exit tracks, so
            # the rows stand at one pitch and every centroid lies at the centre.
            names += [("vss", row)]
            names += [("E", "b", r) if row == 2 else None for r in RES_NAMES]
            names += [("B", row, r) for r in RES_NAMES]
        y = row_y[-1] + RES_L + RES_SLOT
        for name in names:
            y += TRACK
            if name:
                tracks[name] = y
        row_y.append(y + TRACK + RES_SLOT)
    row_y = row_y[:3]
    vss_tracks = [tracks[("vss", k)] for k in range(4)]

    # bars
    heads = {}
    for row in range(3):
        for c, x in enumerate(column_x):
            heads[row, c] = res_unit(cell, x, row_y[row], RES_L)
        box = (column_x[0] - 0.175, row_y[row] - RES_SLOT - 0.08,
               x_last + 0.175, row_y[row] + RES_L + RES_SLOT + 0.08)
        rect(cell, "rpm", *grow(box, 0.2))
        rect(cell, "psdm", *grow(box, 0.2))
        rect(cell, "npc", *grow(box, 0.095))

    def stub(row, c, side, y):
        head = heads[row, c][0 if side == "b" else 1]
        x = column_x[c]
        y0 = head[1] if side == "b" else head[3]
        rect(cell, "m1", x - 0.145, min(y0, y), x + 0.145, max(y0, y))
        via(cell, x, y, "m1", "m2")

    # dummies, every head of a bar with no resistor to its channel's vss track
    for row in range(3):
        for c in range(RES_COLUMNS):
            if (c - RES_COLUMNS // 2, row - 1) not in place:
                stub(row, c, "b", vss_tracks[row])
                stub(row, c, "t", vss_tracks[row + 1])
    for y in vss_tracks:
        hwire(cell, "m2", lanes_left[-1] - 0.5, edge, y, 0.3)

    # substrate tap under the array, tied through the dummy columns
    tap_box = tap(cell, column_x[0] - 0.3, ptap_y - 0.25, x_last + 0.3, ptap_y + 0.25, "p")
    for c in (0, RES_COLUMNS // 2, RES_COLUMNS - 1):
        x = column_x[c]
        rect(cell, "m1", x - 0.145, tap_box[1], x + 0.145, vss_tracks[0])

    # chains: row 0 right to left, row 1 left to right, row 2 right to left
    exits = [("vss", y) for y in vss_tracks]
    lane_use = {"left": 0, "right": 0}

    def track_of(row, side, name):
        return tracks[("B", row, name)] if side == "b" else tracks[("T", row, name)]

    for name in RES_NAMES:
        units = []
        for row, step in ((0, -1), (1, 1), (2, -1)):
            columns = [c for c in range(RES_COLUMNS) if place.get((c - RES_COLUMNS // 2, row - 1)) == name]
            units += [(row, c) for c in sorted(columns, reverse=step < 0)]
        first_net, last_net = ends[name]

        # start: bottom of the first unit, out to the right edge
        row, c = units[0]
        y = track_of(row, "b", name)
        stub(row, c, "b", y)
        hwire(cell, "m2", column_x[c], edge, y, 0.3)
        exits.append((first_net, y))
        side = "t"
        for (row, c), (next_row, next_c) in zip(units, units[1:]):
            if row == next_row:
                y = track_of(row, side, name)
                stub(row, c, side, y)
                stub(next_row, next_c, side, y)
                hwire(cell, "m2", column_x[c], column_x[next_c], y, 0.3)
                side = "b" if side == "t" else "t"
                continue
            # next row, through a met3 lane at the side the row ends on
            y_from = track_of(row, side, name)
            y_to = track_of(next_row, "b", name)
            where = "left" if column_x[c] < x_last / 2 else "right"
            lane = (lanes_left if where == "left" else lanes_right)[lane_use[where]]
            lane_use[where] += 1
            stub(row, c, side, y_from)
            stub(next_row, next_c, "b", y_to)
            hwire(cell, "m2", column_x[c], lane, y_from, 0.3)
            hwire(cell, "m2", lane, column_x[next_c], y_to, 0.3)
            via(cell, lane, y_from, "m2", "m3")
            via(cell, lane, y_to, "m2", "m3")
            vwire(cell, "m3", lane, y_from, y_to, 0.3)
            side = "t"

        # end: the free head of the last unit, out on an exit track
        row, c = units[-1]
        y = tracks[("E", side, name)]
        stub(row, c, side, y)
        hwire(cell, "m2", column_x[c], edge, y, 0.3)
        exits.append((last_net, y))

    return cell, exits, edge


# ---- Spines -------------------------------------------------------------------
SPINE_PITCH = 1.0


class Spines:
    """Vertical met3 straps from the channel buses to the blocks, none closer than a pitch."""

    def __init__(self, cell):
        self.cell = cell
        self.used = []

    def free(self, x, y0, y1):
        return all(abs(x - ux) >= SPINE_PITCH or y0 > uy1 + 1.0 or uy0 > y1 + 1.0
                   for ux, uy0, uy1 in self.used)

    def place(self, x0, x1, y0, y1, near=None):
        """The first free x from x0, or the free x closest to near."""
        y0, y1 = sorted((y0, y1))
        candidates, x = [], snap(x0)
        while x <= x1 + 1e-6:
            candidates.append(x)
            x = snap(x + SPINE_PITCH / 2)
        if near is not None:
            candidates.sort(key=lambda x: abs(x - near))
        for x in candidates:
            if self.free(x, y0, y1):
                self.used.append((x, y0, y1))
                return x
        raise RuntimeError("no room for a spine in %.1f..%.1f" % (x0, x1))

    def draw(self, x, y_from, y_to, lower_from, lower_to):
        via(self.cell, x, y_from, lower_from, "m3")
        via(self.cell, x, y_to, lower_to, "m3")
        vwire(self.cell, "m3", x, y_from, y_to, 0.3)


# ---- bg_core ------------------------------------------------------------------
def bg_core(lib):
    XCV_W, XCV_L = 32.0, 32.0      # xcv, vref decoupling, cap_mim_m3_1
    XCC_W, XCC_L = 80.0, 80.0      # xcc, compensation
    cell = lib.new_cell("bg_core")
    pfet, nfet = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"

    # resistor array, turned so that its exits face the channel above
    # R3 runs from ne, so that its nb end leaves beside the nb end of R2'
    res, exits, edge = res_array(lib, {"a": ("vref", "na"), "b": ("nc", "nb"), "c": ("ne", "nb")})
    (lx0, ly0), (lx1, ly1) = res.bounding_box()
    ox, oy = snap(ly1 + 2.0), snap(2.0 - lx0)
    cell.add(gdstk.Reference(res, (ox, oy), rotation=math.pi / 2))
    res_top = oy + edge

    # channel
    nets = ["vss", "vref", "nc", "nb", "na", "ne", "vdd", "pg", "ibias", "nbias", "amp", "mir", "tail"]
    bus = {net: res_top + 2.5 + 1.0 * k for k, net in enumerate(nets)}
    spines = Spines(cell)
    reach = {}
    for net, y in exits:
        x = snap(ox - y)
        spines.used.append((x, res_top - 0.2, bus[net]))
        spines.draw(x, res_top - 0.2, bus[net], "m2", "m2")
        reach.setdefault(net, []).append(x)

    # ---- level 1: pg mirror, P1 (A) x5, P2 (B) x5, pbias (C), ptail (T) about a centre dummy
    y1 = max(bus.values()) + 4.0
    kinds = {"A": ("vref", "pg", "vdd"), "B": ("nc", "pg", "vdd"), "C": ("ibias", "pg", "vdd"),
             "T": ("nbias", "pg", "vdd"), "D": ("vdd", "vdd", "vdd")}
    mirror_buses, mirror_box = device_row(cell, 4.0, y1 + 1.5, [kinds[k] for k in "DABTABBDABACABD"], 20, 20, pfet)

    # ---- level 2: OTA load, xm3 (A) and xm4 (B) about a centre dummy
    y2 = mirror_box[3] + 4.0
    kinds = {"A": ("amp", "mir", "vdd"), "B": ("mir", "mir", "vdd"), "D": ("vdd", "vdd", "vdd")}
    load_buses, load_box = device_row(cell, 4.0, y2 + 1.5, [kinds[k] for k in "DABBDAABD"], 20, 20, pfet)

    # ---- level 3: OTA pair, a cross-coupled quad; each W=40 device is two W=20
    # fingers on opposite corners (a = xm1a, b = xm1b, c = xm2a, d = xm2b), and
    # the two inputs alternate A B A B over B A B A
    dummy_n = ("vss", "vss", "vss")
    kinds = {"a": ("amp", "na", "s1"), "b": ("s1", "na", "tail"), "c": ("mir", "nb", "s2"),
             "d": ("s2", "nb", "tail"), "D": dummy_n}
    y3 = load_box[3] + 4.0
    quad_low, low_box = device_row(cell, 4.0, y3 + 1.5, [kinds[k] for k in "DdbcaD"], 20, 20, nfet)
    quad_high, high_box = device_row(cell, 4.0, low_box[3] + 5.5, [kinds[k] for k in "DacbdD"], 20, 20, nfet)

    # pnp array and tail mirror beside the pair
    pnp_buses, pnp_box = pnp_array(cell, lib, high_box[2] + 6.0, y3 + 1.5, "na", "ne")
    tail = [dummy_n, ("tail", "nbias", "vss"), ("nbias", "nbias", "vss"), ("tail", "nbias", "vss"), dummy_n]
    tail_buses, tail_box = device_row(cell, pnp_box[0], pnp_box[3] + 5.5, tail, 4, 8, nfet)

    # capacitors on their own area beside them
    cap_x = max(load_box[2], pnp_box[2], tail_box[2]) + 8.0
    xcc = mim(cell, cap_x, y2 + 6.0, XCC_W, XCC_L)
    xcv = mim(cell, cap_x + XCC_W + 12.0, y2 + 6.0, XCV_W, XCV_L)
    cap_buses = {"pg": [("m3",) + xcc["top"]], "vdd": [("m3",) + xcc["bottom"]],
                 "vref": [("m3",) + xcv["top"]], "vss": [("m3",) + xcv["bottom"]]}

    # ---- spines from the channel to every block bus, fixed ones first
    attach, local = [], {}
    for block in (cap_buses, pnp_buses, tail_buses, mirror_buses, load_buses, quad_low, quad_high):
        for net, entries in block.items():
            if net in bus:
                attach += [(net, entry) for entry in entries]
            else:
                local.setdefault(net, []).extend(entries)
    # each strap as close as it can go to those already on its bus, which
    # keeps the channel buses short
    attach.sort(key=lambda item: item[1][3] - item[1][2])
    for net, (layer, y, x0, x1) in attach:
        near = sum(reach[net]) / len(reach[net]) if net in reach else None
        x = spines.place(x0, x1, bus[net], y, near)
        spines.draw(x, bus[net], y, "m2", layer)
        reach.setdefault(net, []).append(x)

    # nets of the pair alone, strapped from one row of the quad to the other
    for net, entries in local.items():
        entries.sort(key=lambda entry: entry[1])
        for (layer, y, x0, x1), (upper_layer, upper_y, upper_x0, upper_x1) in zip(entries, entries[1:]):
            x = spines.place(max(x0, upper_x0), min(x1, upper_x1), y, upper_y)
            spines.draw(x, y, upper_y, layer, upper_layer)

    # channel buses from the first strap to the last, ports on them
    for net, y in bus.items():
        hwire(cell, "m2", min(reach[net]), max(reach[net]), y, 0.4)
    for net in ("vdd", "vss", "vref", "amp", "pg", "ibias"):
        label(cell, "m2", net, min(reach[net]), bus[net])
    return cell


# ---- ref_buf ------------------------------------------------------------------
ROW_GAP = 1.5


def row_width(slots):
    return sum(SD + slot[4] + SD + ROW_PITCH for slot in slots) - ROW_PITCH


def bus_row(cell, x0, bottom, slots, model, reach=0.0, shield=()):
    """Fingers of any size on one baseline; slots are (drain, gate, source, w, l),
    with the finger's own model after them where it is not the row's.

    Sources and drains on the well's supply drop to the tap on li, the others to
    met2 buses below the fingers, and gates rise to met2 buses above them. Each
    pair of gate nets in shield that would be neighbours gets a supply bus
    between them. Returns the buses as net -> list of (layer, y, x0, x1, drawn)
    and the row's box; a strap may land up to x1 = reach, beyond the bus as drawn."""
    pmos = "pfet" in model
    supply, well = ("vdd", "n") if pmos else ("vss", "p")
    strip_nets, gate_nets = [], []
    for drain, gate, source, w, l, *_ in slots:
        for net in (source, drain):
            if net != supply and net not in strip_nets:
                strip_nets.append(net)
        if gate not in (drain, source) and gate not in gate_nets:
            gate_nets.append(gate)
    for first, second in shield:
        if first in gate_nets and second in gate_nets:
            low, high = sorted((gate_nets.index(first), gate_nets.index(second)))
            if high == low + 1:
                gate_nets.insert(high, supply)

    # baseline above the tap and the drain and source buses
    tap_top = bottom + 0.3 + 0.41
    y0 = tap_top + (0.6 + BUS_PITCH * (len(strip_nets) - 1) + 0.6 if strip_nets else 0.79)
    bus_y = {net: y0 - 0.6 - BUS_PITCH * j for j, net in enumerate(strip_nets)}

    devices, starts, x = [], [], x0
    for drain, gate, source, w, l, *own in slots:
        devices.append(mos(cell, x, y0, w, l, (own or [model])[0]))
        starts.append(x)
        x += SD + l + SD + ROW_PITCH
    x1 = x - ROW_PITCH
    w_max = max(slot[3] for slot in slots)
    gate_top = max(device["g"][3] for device in devices)
    gate_y = {net: gate_top + 0.6 + BUS_PITCH * j for j, net in enumerate(gate_nets)}
    top = (max(gate_y.values()) if gate_y else gate_top) + 0.6

    # li runs past both ends of every contact column for its enclosure of the
    # licon (li.5), which a short column's centred cuts do not leave
    for device, (drain, gate, source, w, l, *_) in zip(devices, slots):
        for key, net in (("s", source), ("d", drain)):
            cx = center(device[key])[0]
            rect(cell, "li", cx - 0.085, y0 + w - 0.1, cx + 0.085, y0 + w + 0.06)
            if net == supply:
                rect(cell, "li", cx - 0.085, tap_top - 0.1, cx + 0.085, y0 + 0.1)
            else:
                rect(cell, "li", cx - 0.085, bus_y[net], cx + 0.085, y0 + 0.1)
                via(cell, cx, bus_y[net], "li", "m2")
        g = device["g"]
        if gate == source:
            strip = device["s"]
            rect(cell, "m1", strip[0], strip[1], strip[2], g[3])
            rect(cell, "m1", strip[0], g[1], g[2], g[3])
        if gate == drain:
            strip = device["d"]
            rect(cell, "m1", strip[0], strip[1], strip[2], g[3])
            rect(cell, "m1", g[0], g[1], strip[2], g[3])
        if gate not in (drain, source):
            gx = center(g)[0]
            rect(cell, "m1", gx - 0.145, g[1], gx + 0.145, gate_y[gate])
            via(cell, gx, gate_y[gate], "m1", "m2")

    end = max(x1, reach)
    buses = {}
    for net, y in list(bus_y.items()) + list(gate_y.items()):
        hwire(cell, "m2", x0, x1, y, PAD["m2"])
        buses.setdefault(net, []).append(("m2", y, x0, end, x1))

    # taps below, and above where a finger reaches past the latch-up distance
    taps = [tap(cell, x0, tap_top - 0.41, x1, tap_top, well)]
    if y0 + w_max - tap_top > 14.0:
        taps.append(tap(cell, x0, top, x1, top + 0.41, well))
        top += 0.41
    for box in taps:
        buses.setdefault(supply, []).append(("m1", center(box)[1], x0, end, box[2]))

    rect(cell, "psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w_max + 0.125)

    # one LVT marker over each run of LVT fingers
    run = []
    for k, slot in enumerate(slots + [("", "", "", 0, 0, "")]):
        if (slot[5:] or [model])[0].endswith("lvt"):
            run.append(k)
        elif run:
            top_run = max(slots[j][3] for j in run)
            end_run = starts[run[-1]] + 2 * SD + slots[run[-1]][4]
            rect(cell, "lvtn", starts[run[0]] - 0.18, y0 - 0.18, end_run + 0.18, y0 + top_run + 0.18)
            run = []
    if pmos:
        rect(cell, "nwell", x0 - 0.3, bottom, x1 + 0.3, top + 0.3)
    return buses, (x0 - 0.3, bottom, x1 + 0.3, top + 0.3)


def stack(cell, x0, bottom, rows, shield=()):
    """Rows bottom up at x0, each (pattern, kinds, model); returns their buses and the stack's box."""
    buses, box = [], None
    reach = x0 + max(row_width([kinds[k] for k in pattern]) for pattern, kinds, model in rows)
    for pattern, kinds, model in rows:
        row_buses, box_row = bus_row(cell, x0, bottom, [kinds[k] for k in pattern], model, reach, shield)
        buses.append(row_buses)
        bottom = box_row[3] + ROW_GAP
        box = box_row if box is None else (min(box[0], box_row[0]), box[1], max(box[2], box_row[2]), box_row[3])
    return buses, box


XCE = 1.05           # xmce, cap_mim_m3_1 from ibias to enb


def ref_buf(lib):
    cell = lib.new_cell("ref_buf")
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    nlvt, plvt = nfet + "_lvt", pfet + "_lvt"
    # vss lies between vin and fb in the channel, because fb swings at every
    # wake, and ibias runs between vdd and ib1, both quiet, because every swing
    # coupled onto it moves all the bias lines for a microsecond
    ports = ["vbp", "vbn", "en", "vout", "fb", "vss", "vin", "vdd", "ibias"]

    # ---- left: bias pfets and the start mirror, the load quad above them
    kinds = {"e": ("enb", "en", "vdd", 1, 0.15),        # xmenp
             "b": ("pa", "en", "vdd", 1, 0.15),         # xmpb
             "p": ("vbp", "en", "vdd", 1, 0.15),        # xmpp
             "x": ("x", "en", "vdd", 1, 0.15),          # xmpx
             "q": ("vcas", "en", "ibias", 1, 0.15),     # xmcp
             "c": ("vcas", "vbp", "vdd", 1, 4),         # xmcs
             "N": ("vbn", "pa", "vdd", 4, 2, plvt),     # xmn0, xmn1
             "A": ("pa", "pa", "vdd", 4, 2, plvt),      # xmpa
             "P": ("vbp", "vbp", "vdd", 4, 2)}          # xmbp
    bias_p, bias_p_box = stack(cell, 0.0, 0.0, [("ebpxqcNANP", kinds, pfet)])

    # xma0..7 (A) round the diode xmd (M)
    kinds = {"A": ("ns", "ib1", "vss", 1, 4), "M": ("ib1", "ib1", "vss", 1, 4)}
    mirror, mirror_box = stack(cell, bias_p_box[2] + ROW_GAP, 0.0,
                               [("AAA", kinds, nfet), ("AMA", kinds, nfet), ("AAA", kinds, nfet)])

    # xm3 (A) and xm4 (B), each two W=15 fingers on opposite corners
    kinds = {"A": ("x", "x", "vdd", 15, 10), "B": ("vout", "x", "vdd", 15, 10), "D": ("vdd", "vdd", "vdd", 15, 10)}
    load, load_box = stack(cell, 0.0, max(bias_p_box[3], mirror_box[3]) + ROW_GAP,
                           [("DABD", kinds, plvt), ("DBAD", kinds, plvt)])

    # ---- right: bias nfets, tail, then the pair and its cascode
    kinds = {"e": ("enb", "en", "vss", 0.5, 0.15),      # xmenn
             "n": ("vbn", "enb", "vss", 1, 0.15),       # xmpn
             "o": ("vout", "enb", "vss", 1, 0.15),      # xmpo
             "w": ("cs", "en", "tail", 1, 0.15),        # xmcw
             "c": ("vcas", "vcas", "cs", 0.42, 8),      # xmcd
             "i": ("ibias", "ibias", "ib1", 0.5, 2),    # xmdc
             "a": ("ma", "ibias", "ns", 2, 1),          # xmac
             "s": ("pa", "en", "ma", 1, 0.5)}           # xmas
    bias_n = [("enowcias", kinds, nfet)]
    # sixteen tail units (T) in four quads, the vbn diode (N) and its copy (K) between them
    kinds = {"T": ("tail", "vbn", "vss", 2, 2), "N": ("vbn", "vbn", "vss", 2, 2), "K": ("vbp", "vbn", "vss", 2, 2),
             "D": ("vss", "vss", "vss", 2, 2)}
    tail = [("DTTTTNTTTTD", kinds, nfet), ("DTTTTKTTTTD", kinds, nfet)]
    # pair xm1 (A) and xm2 (B) beside their cascodes xm1c (a) and xm2c (b), each
    # device two fingers on opposite corners of its quad; the wake charge
    # return xmk (k) heads the first row on the pair's vin bus
    kinds = {"A": ("d1", "vin", "tail", 4, 0.5), "B": ("d2", "fb", "tail", 4, 0.5), "D": ("vss", "vss", "vss", 4, 0.5),
             "a": ("x", "vcas", "d1", 8, 1, nlvt), "b": ("vout", "vcas", "d2", 8, 1, nlvt),
             "d": ("vss", "vss", "vss", 8, 1, nlvt), "k": ("vout", "vin", "vout", 0.56, 0.5)}
    pair = [("kDABDdabd", kinds, nfet), ("DBADdbad", kinds, nfet)]
    right, right_box = stack(cell, max(load_box[2], mirror_box[2]) + 3.0, 0.0, bias_n + tail + pair,
                             shield=[("vin", "fb"), ("enb", "ibias")])

    # ---- routing
    # Each net is chained up its column on met3, and the chains meet on met2
    # buses in a channel below both columns.
    entries = {}
    for row in bias_p + mirror + load + right:
        for net, found in row.items():
            entries.setdefault(net, []).extend(found)
    chains = {}
    for net, found in entries.items():
        found.sort(key=lambda entry: entry[1])
        for entry in found:
            for chain in chains.setdefault(net, []):
                last = chain[-1]
                if min(last[3], entry[3]) - max(last[2], entry[2]) > 1.0:
                    chain.append(entry)
                    break
            else:
                chains[net].append([entry])
    channel = ports + sorted((net for net, found in chains.items() if len(found) > 1 and net not in ports),
                             key=lambda net: (net != "ib1", net == "enb", net))
    bus = {net: -1.5 - 0.8 * k for k, net in enumerate(channel)}

    # Straps take the leftmost free place, and every bus is drawn only as far
    # as its last strap, to keep wiring off vout and fb.
    spines = Spines(cell)
    landed = {}
    channel_x = {}

    # vin and fb each rise on one strap from the channel through their buses
    # over the pair, with a vss strap between them, because fb swings at every
    # wake and would kick vref through the coupling
    guarded = [("vin", chains["vin"]), ("vss", None), ("fb", chains["fb"])]
    if any(found is not None and len(found) != 1 for net, found in guarded):
        raise RuntimeError("vin and fb should each form one chain")
    entries_on = [entry for net, found in guarded if found for entry in found[0]]
    y_low = min(bus[net] for net, found in guarded)
    y_high = max(entry[1] for entry in entries_on)
    x = snap(max(entry[2] for entry in entries_on) + 0.3)
    while not all(spines.free(x + k * SPINE_PITCH, y_low, y_high) for k in range(len(guarded))):
        x = snap(x + SPINE_PITCH / 2)
        if x + 2 * SPINE_PITCH > min(entry[3] for entry in entries_on) - 0.3:
            raise RuntimeError("no room for the vin and fb straps")
    for k, (net, found) in enumerate(guarded):
        column_x = x + k * SPINE_PITCH
        if found:
            top = max(entry[1] for entry in found[0])
        else:
            top = min(max(entry[1] for entry in chain[0]) for name, chain in guarded if chain)
        spines.used.append((column_x, bus[net], top))
        spines.draw(column_x, bus[net], top, "m2", "m3")
        for entry in found[0] if found else []:
            via(cell, column_x, entry[1], entry[0], "m3")
            landed[entry] = max(landed.get(entry, column_x), column_x)
        channel_x.setdefault(net, []).append(column_x)

    links = []
    for net, found in chains.items():
        if net in ("vin", "fb"):
            continue
        for chain in found:
            links += [(lower, upper) for lower, upper in zip(chain, chain[1:])]
    links.sort(key=lambda link: min(link[0][3], link[1][3]) - max(link[0][2], link[1][2]))
    for lower, upper in links:
        x = spines.place(max(lower[2], upper[2]) + 0.3, min(lower[3], upper[3]) - 0.3, lower[1], upper[1])
        spines.draw(x, lower[1], upper[1], lower[0], upper[0])
        for entry in (lower, upper):
            landed[entry] = max(landed.get(entry, x), x)
    drops = [(net, chain[0]) for net in channel if net not in ("vin", "fb") for chain in chains.get(net, [])]
    drops.sort(key=lambda drop: drop[1][3] - drop[1][2])
    for net, entry in drops:
        x = spines.place(entry[2] + 0.3, entry[3] - 0.3, bus[net], entry[1])
        spines.draw(x, bus[net], entry[1], "m2", entry[0])
        landed[entry] = max(landed.get(entry, x), x)
        channel_x.setdefault(net, []).append(x)

    for (layer, y, x0, x1, drawn), x in landed.items():
        if x + 0.2 > drawn:
            if layer == "m2":
                hwire(cell, "m2", drawn, x, y, PAD["m2"])
            else:
                rect(cell, "m1", drawn - 0.1, y - 0.185, x + 0.16, y + 0.185)
    # xmce below the channel: ibias on the met3 plate, rising on a strap to its
    # bus, and enb on the capm plate, whose met4 tab drops below the capacitor
    # and returns on met3 to the enb bus, the lowest
    capm_y1 = min(bus.values()) - 1.5
    capm_y0 = capm_y1 - XCE
    strap_x = spines.place(min(channel_x["ibias"]) - 10.0, max(channel_x["ibias"]) + 10.0,
                           capm_y1, bus["ibias"], near=min(channel_x["ibias"]))
    capm = rect(cell, "capm", strap_x - XCE / 2, capm_y0, strap_x + XCE / 2, capm_y1)
    plate = rect(cell, "m3", *grow(capm, 0.2))
    spines.draw(strap_x, bus["ibias"], plate[3] - 0.2, "m2", "m3")
    rect(cell, "m4", *grow(capm, -0.2))
    rect(cell, "via3", strap_x - 0.1, center(capm)[1] - 0.1, strap_x + 0.1, center(capm)[1] + 0.1)
    land_y = capm_y0 - 2.0
    rect(cell, "m4", strap_x - 0.2, land_y, strap_x + 0.2, center(capm)[1])
    via(cell, strap_x, land_y, "m3", "m4")
    enb_x = snap(strap_x + 2.4)
    hwire(cell, "m3", strap_x, enb_x, land_y, 0.3)
    spines.used.append((enb_x, land_y, bus["enb"]))
    spines.draw(enb_x, bus["enb"], land_y, "m2", "m3")
    channel_x["ibias"].append(strap_x)
    channel_x["enb"].append(enb_x)

    # the vss bus runs on wherever vin and fb both do
    span = {net: (min(xs), max(xs)) for net, xs in channel_x.items()}
    both = (max(span["vin"][0], span["fb"][0]), min(span["vin"][1], span["fb"][1]))
    span["vss"] = (min(span["vss"][0], both[0]), max(span["vss"][1], both[1]))
    for net, y in bus.items():
        hwire(cell, "m2", span[net][0], span[net][1], y, PAD["m2"])
    for net in ports:
        label(cell, "m2", net, min(channel_x[net]), bus[net])
    return cell


CELLS = {"bg_startup": bg_startup, "bg_core": bg_core, "ref_buf": ref_buf}


def main():
    out = sys.argv[1]
    names = sys.argv[2:] or list(CELLS)
    os.makedirs(out, exist_ok=True)
    for name in names:
        lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        top = CELLS[name](lib)
        for dependency in top.dependencies(True):
            if dependency not in lib.cells:
                lib.add(dependency)
        lib.write_gds(os.path.join(out, name + ".gds"))


if __name__ == "__main__":
    main()
