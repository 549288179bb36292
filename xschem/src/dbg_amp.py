from draw import Block


def block():
    amp = Block("dbg_amp", [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("OUT", "out"), ("IB", "in")])

    amp.nmos("MBC", d="IB", g="IB", s="ibl", w=1, l=10, note="stacked diode, biases the sink cascode")
    amp.nmos("MB", d="ibl", g="ibl", s="VSS", w=4, l=10, note="bias diode")
    amp.nmos("MT", d="tail", g="ibl", s="VSS", w=2, l=10, note="tail at half the bias")

    amp.nmos("M1", d="d1", g="INN", s="tail", w=20, l=40, note="input pair, 800 um2 for 0.2 mV sigma; long so that the tail sits low enough for out1 when cold")
    amp.nmos("M2", d="out1", g="INP", s="tail", w=20, l=40, note="input pair")
    amp.pmos("M3", d="d1", g="d1", s="VDD", w=5, l=20, note="load, vsg must stay below VDD - Vbe when cold")
    amp.pmos("M4", d="out1", g="d1", s="VDD", w=5, l=20, note="load")

    amp.pmos("M5", d="OUT", g="out1", s="VDD", w=120, l=20, ng=24, note="second stage from VDD, 24 fingers of the load, gm2 for the 10 pF gate line")
    amp.nmos("M6C", d="OUT", g="IB", s="s6", w=24, l=10, ng=6, note="sink cascode; without it the sink's gds sets the gate line's supply ripple")
    amp.nmos("M6", d="s6", g="ibl", s="VSS", w=24, l=10, ng=6, note="second stage sink, 6 fingers of the bias diode")

    amp.rppd("RZ", p="OUT", m="cz", w=1, l=30, note="nulling resistor near 1/gm2")
    amp.cmim("CC", top="cz", bottom="out1", w=82, l=82, note="miller cap, 10 pF")

    amp.wire("CWO", "OUT", "20f")
    amp.wire("CW1", "out1", "5f")
    return amp
