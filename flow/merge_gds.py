# ------------------------------------------------------------------------------
# merge_gds.py  Block GDS from the routed DEF and the cells' GDS
# ------------------------------------------------------------------------------

# Run from the project root: python3 flow/merge_gds.py [DEF] [GDS]

import os
import sys
from pathlib import Path

import klayout.db as db

DESIGN = "zolp_fifos"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"
CELLS = ["zolp_tap", "zolp_fill_1", "zolp_fill_2", "zolp_fill_4", "zolp_fill_8",
         "zolp_tiehi", "zolp_tielo", "zolp_inv_1", "zolp_buf_2", "zolp_dand2_1", "zolp_dand2la_1",
         "zolp_or2_1", "zolp_c2_1", "zolp_c2_2", "zolp_ac2_1", "zolp_nand2_1", "zolp_nand3_1", "zolp_dly4_1",
         "zolp_c2s_1", "zolp_c2s_2"]


def cell_layouts():
    """Each cell's drawn layout, checked to hold one top cell of its own name."""
    layouts = []
    for name in CELLS:
        layout = db.Layout()
        layout.read(f"build/gds/{name}.gds")
        tops = [cell.name for cell in layout.top_cells()]
        if tops != [name]:
            sys.exit(f"build/gds/{name}.gds holds {tops}, not {name}")
        layouts.append(layout)
    return layouts


def reader_options(layouts):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(LAYER_MAP)
    # Give whole LEF paths, since the reader counts relative ones from the DEF's folder
    lefs = [Path("lef/zolp_site.lef")] + [Path(f"lef/{name}.lef") for name in CELLS]
    config.lef_files = [str(TECH_LEF)] + [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False

    # Cells from their GDS by LEF's FOREIGN name, never from LEF geometry
    config.macro_resolution_mode = 0
    config.macro_layouts = layouts

    # Routing, vias and pins only
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_blockages = False
    config.produce_obstructions = False
    return options


def complete(def_path, placed):
    """Exit unless the block places every library cell."""
    missing = [name for name in CELLS if name not in placed]
    if missing:
        sys.exit(f"{def_path}: {DESIGN} places no {', '.join(missing)}")


def main(def_path, gds_path):
    # Hold the cells' layouts while reading, since the reader keeps no reference to them
    cells = cell_layouts()
    layout = db.Layout()
    layout.read(def_path, reader_options(cells))

    # Every placed cell must have come from its GDS
    top = layout.cell(DESIGN)
    if top is None:
        sys.exit(f"{def_path} has no design {DESIGN}")
    ghosts = [layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell()]
    if ghosts:
        sys.exit(f"no layout for {', '.join(sorted(ghosts))}")

    # Every library cell must be placed
    complete(def_path, {layout.cell(index).name for index in top.called_cells()})

    # Only the design and the cells below it
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.delete()

    # No time stamps, so that equal runs give equal files
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(gds_path, options)
    placed = sum(1 for inst in top.each_inst() if inst.cell.name in CELLS)
    print(f"{gds_path}: {DESIGN}, {placed} cells, every library cell placed")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else f"build/block/{DESIGN}.def",
         sys.argv[2] if len(sys.argv) > 2 else f"build/block/{DESIGN}.gds")
