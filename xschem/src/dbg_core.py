from draw import Block

N1 = 32
UNIT = dict(w=1, l=200)
R1_UNITS = 7
R0A_LENGTH = 167.7
R0B_LENGTH = 178.6
ROUT_UNITS = 5
ROUT_TAIL = 30
INJECTION = 3
LEAK_DUMMIES = 36


def ladder(core, name, top, bottom, units, note):
    nets = [top] + [f"{name.lower()}_{index}" for index in range(1, units)] + [bottom]
    for index in range(units):
        core.rppd(f"{name}_{index}", p=nets[index], m=nets[index + 1], **UNIT, note=note if index == 0 else "")


def mirror(core, name, gate, out, note, width=40):
    core.pmos(f"MP{name}", d=f"dp{name.lower()}", g=gate, s="VDD", w=width, l=7, note=note)
    core.pmos(f"MC{name}", d=out, g="CASP", s=f"dp{name.lower()}", w=width, l=4, note="cascode, drain held at VDD - V_M")


def injection(core, name, out, note):
    core.pmos(f"MP{name}", d=f"dp{name.lower()}", g="GA", s="VDD", w=40, l=2.33,
              note=f"{note}; short L keeps the gate line light, since its matching only tilts x_B")
    core.pmos(f"MC{name}", d=out, g="CASP", s=f"dp{name.lower()}", w=40 * INJECTION, l=4, note="cascode at the units' density")


def banba(core, side, r0_length, r0_note):
    gate, one, two, junction = f"G{side}", f"{side}1", f"{side}2", f"q{side.lower()}2"
    mirror(core, one, gate, one, "unit, 4 fingers of 10/7, 280 um2")
    mirror(core, two, gate, two, "unit")
    core.npn(f"Q1{side}[{N1 - 1}:0]", c=one, b=one, e="VSS", note="separate instances, each draws its own IS")
    core.npn(f"Q2{side}[{8 * N1 - 1}:0]", c=junction, b=junction, e="VSS", note="8 x N1")
    core.npn(f"QL{side}[{LEAK_DUMMIES - 1}:0]", c=one, b="VSS", e="VSS", nx=10,
             note="leak dummies, off; their collector leak gives the Q1 node k/(k+1) of the Q2 node's leak at 125 C")
    ladder(core, f"R1{side}1", one, "VSS", R1_UNITS, f"R1{side}")
    ladder(core, f"R1{side}2", two, "VSS", R1_UNITS, f"R1{side}")
    core.rppd(f"R0{side}", p=two, m=junction, w=1, l=r0_length, note=r0_note)


def block():
    core = Block("dbg_core", [("VDD", "inout"), ("VSS", "inout"), ("VREF", "out"), ("GA", "in"), ("GB", "in"),
                              ("A1", "out"), ("A2", "out"), ("B1", "out"), ("B2", "out"), ("CASP", "in"), ("CASN", "in")])

    banba(core, "A", R0A_LENGTH, "R0A, zero slope of R1A I_A at 42 C")
    banba(core, "B", R0B_LENGTH, "R0B, zero slope of R1B I_B at 42 C; Vbe_B sits higher")

    injection(core, "I1", "B1", "3 units of I_A into Q1B, lowers x_B")
    injection(core, "I2", "qb2", "3 units of I_A into Q2B")

    mirror(core, "O", "GA", "VREF", "a = 2, sources into VREF", width=80)
    mirror(core, "S", "GB", "nin", "b = 5/4, into the sink; b/a = 5/8 cancels the bows", width=50)
    core.nmos("MN1", d="nin", g="nin", s="VSS", w=32, l=40, ng=4, note="sink input, 1280 um2 for 0.5 % of VREF; W/L low enough for VREF headroom")
    core.nmos("MN2", d="ns", g="nin", s="VSS", w=32, l=40, ng=4, note="sink output")
    core.nmos("MNC", d="VREF", g="CASN", s="ns", w=20, l=5, ng=2, note="output cascode, holds ns at nin")

    ladder(core, "ROUT", "VREF", "rout_tail", ROUT_UNITS, "R_out, sets VREF")
    core.rppd("ROUT_TAIL", p="rout_tail", m="VSS", w=1, l=ROUT_TAIL, note="part unit, VREF 550 mV at typ")
    return core
