"""Row support cells: tap, fill, decap, tie and antenna diode."""
from rift.layout.describe import Cell, Strip, GateContact, Wire, Tap, Diode
from rift.layout.geometry import strip_mid
from rift.rules.table import track_y, row_height, TEMPLATE

PAD_TRACKS = TEMPLATE["gate_contact_rows"]   # the two poly-contact tracks of full-width cells

H = row_height()
WN, WP = 650, 1000   # the row's standard device widths, as in logic.py


def tap():
    """Substrate tap to VGND and well tap to VPWR, one licon each, one site."""
    return Cell("tap_1", 1, (), "well and substrate tap", taps=(Tap("p", 230), Tap("n", 230)),
                lef_class="CORE WELLTAP")


def fill(sites):
    return Cell(f"fill_{sites}", sites, (), "filler (rails, wells and implants only)",
                lef_class="CORE SPACER")


def decap(sites):
    """One long-gate nfet (gate at VPWR) and pfet (gate at VGND); each gate
    contact is strapped in li1 straight across the other device to its rail."""
    left, right = 345, sites * 460 - 345
    length = right - left - 2 * (85 + 55)
    mid = (left + right) // 2
    n = Strip("n", 650, (("VGND", left), ("gate", "VPWR", mid), ("VGND", right)), l=length)
    p = Strip("p", 1000, (("VPWR", left), ("gate", "VGND", mid), ("VPWR", right)), l=length)
    up, down = mid - 220, mid + 220
    return Cell(f"decap_{sites}", sites, (), "decoupling capacitance",
                strips=(n, p),
                gate_contacts=(GateContact("VPWR", up, PAD_TRACKS[0], (mid,)), GateContact("VGND", down, PAD_TRACKS[1], (mid,))),
                wires=(Wire("li1", "VPWR", ((up, track_y(4)), (up, H))),
                       Wire("li1", "VGND", ((down, track_y(6)), (down, 0)))),
                lef_class="CORE SPACER")


def tie():
    """HI and LO through devices, never a bare rail. Each device's gate is
    strapped to the opposite rail (the pfet's to VGND, the nfet's to VPWR), so
    the cell has one state only: a cross-coupled tie was measured to hold the
    wrong state under a DC load on its outputs."""
    left, mid, right = 345, 920, 1495
    n = Strip("n", WN, (("LO", left), ("gate", "VPWR", mid), ("VGND", right)))
    p = Strip("p", WP, (("VPWR", left), ("gate", "VGND", mid), ("HI", right)))
    up, down = mid - 220, mid + 220
    return Cell("tie_1", 4, (("HI", "output"), ("LO", "output")), "HI = 1, LO = 0",
                strips=(n, p),
                gate_contacts=(GateContact("VPWR", up, PAD_TRACKS[0], (mid,)), GateContact("VGND", down, PAD_TRACKS[1], (mid,))),
                wires=(Wire("li1", "VPWR", ((up, track_y(4)), (up, H))),
                       Wire("li1", "VGND", ((down, track_y(6)), (down, 0))),
                       Wire("li1", "LO", ((left, strip_mid("n", WN)), (left, track_y(6)))),
                       Wire("li1", "HI", ((right, strip_mid("p", WP)), (right, track_y(4))))),
                verilog="assign HI = 1'b1;\n  assign LO = 1'b0;")


def diode():
    """Antenna diode: n+ diffusion in the p-well, its strap reaching track 6
    so a router can land on it from met1."""
    return Cell("diode_2", 2, (("DIODE", "input"),), "antenna diode",
                diodes=(Diode("DIODE", 460, 650, 430),),
                wires=(Wire("li1", "DIODE", ((460, strip_mid("n", 650)), (460, track_y(6)))),),
                lef_class="CORE ANTENNACELL")


CELLS = {"tap_1": tap, "fill_1": lambda: fill(1), "fill_2": lambda: fill(2),
         "decap_4": lambda: decap(4), "decap_8": lambda: decap(8),
         "tie_1": tie, "diode_2": diode}
