# klayout -zz -r layout/npn_pcell.py -rd nx=10 -rd output=build/layout/npn13G2_nx10.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout: the kit's npn13G2 PCell (SG13_dev)
# with Nx emitters, flattened into one cell named npn13G2_nxN for Magic to read after
# `gds readonly true`; parameters go in as strings, one PCell a run
import pya

nx = str(int(nx))  # noqa: F821, set by -rd
layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("npn_pcell.py: no SG13_dev library; set KLAYOUT_PATH to the kit's libs.tech/klayout")
declaration = library.layout().pcell_declaration("npn13G2")
variant = layout.add_pcell_variant(library, declaration.id(), {"Nx": nx})
top = layout.create_cell(f"npn13G2_nx{nx}")
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)
layout.write(output)  # noqa: F821
print(f"{output}: {top.name} {top.dbbox()}")  # noqa: F821
