# Magic derives pSD from each p diffusion, which leaves notches against the
# full-width band of the kit's cells, and its mask hints are lost on save,
# so the band is added here; the file is written without dates to rebuild equal
import sys
import klayout.db as db


def read_rules(path):
    values = {}
    with open(path) as rules:
        for line in rules:
            words = line.replace("{", " ").replace("}", " ").split()
            if len(words) >= 3 and words[0] == "variable":
                values[words[1]] = words[2:]
    return values


def main(gds_path, rules_path):
    rules = read_rules(rules_path)
    try:
        low, high = (float(value) for value in rules["psd_y"])
        overhang = float(rules["psd_overhang"][0])
    except (KeyError, ValueError) as problem:
        sys.exit(f"finish_gds: rules file {rules_path} lacks psd_y or psd_overhang ({problem})")

    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as problem:
        sys.exit(f"finish_gds: cannot read {gds_path} ({problem})")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"finish_gds: {gds_path} has {len(tops)} top cells, not one")
    top = tops[0]
    boundary = layout.find_layer(189, 4)
    if boundary is None or top.shapes(boundary).is_empty():
        width = top.bbox().width() * layout.dbu
        metal = layout.find_layer(8, 0)
        if metal is not None:
            width = top.bbox_per_layer(metal).width() * layout.dbu
    else:
        width = top.bbox_per_layer(boundary).width() * layout.dbu

    layer = layout.layer(14, 0)
    band = db.DBox(-overhang, low, width + overhang, high)
    region = db.Region(top.shapes(layer))
    region.insert(band.to_itype(layout.dbu))
    top.shapes(layer).clear()
    top.shapes(layer).insert(region.merged())

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(gds_path, options)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py CELL.gds RULES.tcl")
    main(sys.argv[1], sys.argv[2])
