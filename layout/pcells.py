"""Draw device cells with the kit's own KLayout PCells and write them to one GDS.

Run under $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE layout/pcells.py SPEC.json OUT.gds
SPEC.json maps each cell name to [pcell, {parameter: value}]. The PCells run one at a
time, in the order given, and each variant is copied into a static cell of the given
name, so that the block scripts place them by name.
"""
import json
import os
import sys


def main(spec_path, out_path):
    python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

    with open(spec_path) as f:
        spec = json.load(f)
    if not spec:
        raise SystemExit("pcells: empty specification")
    layout = pya.Layout()
    layout.dbu = 0.001
    wanted = []
    for name, (pcell, params) in spec.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"pcells: the kit has no PCell {pcell}")
        if variant.bbox().empty():
            raise SystemExit(f"pcells: {pcell} {params} drew nothing")
        static = layout.create_cell(name)
        static.copy_tree(variant)
        wanted.append(static.cell_index())
    options = pya.SaveLayoutOptions()
    options.select_cell(wanted[0])
    for index in wanted[1:]:
        options.add_cell(index)
    layout.write(out_path, options)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: pcells.py SPEC.json OUT.gds")
    main(sys.argv[1], sys.argv[2])
