from draw import Block


def block():
    bias = Block("dbg_bias", [("VDD", "inout"), ("VSS", "inout"), ("GA", "in"), ("CASP", "out"), ("CASN", "out"), ("IBA", "out"), ("IBB", "out")])

    bias.pmos("MPC", d="nc", g="GA", s="VDD", w=10, l=7, note="quarter unit, no cascode so that a kick on GA pulls CASP down")
    bias.nmos("MND", d="nc", g="nc", s="VSS", w=4, l=10)
    bias.nmos("MNS", d="CASP", g="nc", s="VSS", w=4, l=10, note="sinks the CASP stack from VSS, so CASP follows VDD")
    bias.pmos("MPD", d="pd", g="pd", s="VDD", w=2.5, l=4, note="4x the density of a cascode finger")
    bias.rppd("RSH", p="pd", m="CASP", w=1, l=500, body="VDD", note="V_M = VDD - V_DP near 0.18 V")

    bias.pmos("MPN", d="pn", g="GA", s="VDD", w=10, l=7, note="quarter unit")
    bias.pmos("MCN", d="CASN", g="CASP", s="pn", w=10, l=4, note="cascode")
    bias.nmos("MNB1", d="CASN", g="CASN", s="nb", w=4, l=5, note="replica of the sink cascode at its current density")
    bias.nmos("MNB2", d="nb", g="nb", s="VSS", w=6, l=40, note="replica of the sink unit, a little denser so that ns sits at or above nin")

    bias.rppd("RF", p="GA", m="gf", w=0.5, l=3900, body="VDD", note="2 MOhm, low-pass far below the loop crossover; over NWell at VDD, since a body at VSS costs 20 dB of PSRR")
    bias.cmim("CF", top="VDD", bottom="gf", w=82, l=82, note="10 pF to VDD, corner near 8 kHz")

    bias.rppd("RSA", p="VDD", m="sa", w=1, l=780, body="VDD", note="200 kOhm degeneration caps the bias near 3 uA, no latch at high current")
    bias.pmos("MPBA", d="pba", g="gf", s="sa", w=40, l=7, note="amplifier A, filtered so its sink does not follow GA near crossover")
    bias.pmos("MCBA", d="IBA", g="CASP", s="pba", w=40, l=4)

    bias.rppd("RSB", p="VDD", m="sb", w=1, l=780, body="VDD", note="degeneration as RSA")
    bias.pmos("MPBB", d="pbb", g="GA", s="sb", w=40, l=7, note="amplifier B, from core A so it runs while core B is off")
    bias.pmos("MCBB", d="IBB", g="CASP", s="pbb", w=40, l=4)

    bias.wire("CWP", "CASP", "30f")
    bias.wire("CWN", "CASN", "30f")
    return bias
