"""LEF abstract of a block, read from its GDS."""

import klayout.db as db

METALS = ("metal1", "metal2", "metal3")


def _rects(region):
    """Split a merged Manhattan region into rectangles, in a stable order."""
    out = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids():
            b = part.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def pins_from_gds(layout, top, kit):
    """Return {port: [(metal, box)]} for each label that sits on a pin shape of the top cell."""
    pins = {}
    for metal in METALS:
        text_layer = layout.find_layer(*kit.PIN_TEXT[metal])
        pin_layer = layout.find_layer(*kit.PIN_SHAPE[metal])
        if text_layer is None or pin_layer is None:
            continue
        shapes = [s.bbox() for s in top.shapes(pin_layer).each() if not s.is_text()]
        for t in top.shapes(text_layer).each(db.Shapes.STexts):
            p = t.text_pos
            hits = [b for b in shapes if b.contains(p)]
            for b in hits:
                pins.setdefault(t.text_string, []).append((metal, b))
    return pins


def write(gds, lef, kit, ports, directions):
    """Write the LEF of the top cell of gds and return its path and area in um2; fail where a port has no pin shape."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu = layout.dbu
    pins = pins_from_gds(layout, top, kit)
    missing = [p for p in ports if p not in pins]
    if missing:
        raise RuntimeError(f"{gds}: ports without a labelled pin shape: {', '.join(missing)}")
    boundary = layout.find_layer(*kit.LAYERS["prboundary"])
    size = top.bbox_per_layer(boundary) if boundary is not None else top.bbox()
    if size.empty():
        size = top.bbox()

    lines = [
        'VERSION 5.8 ;',
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f'MACRO {top.name}',
        '  CLASS BLOCK ;',
        f'  FOREIGN {top.name} {_um(size.left, dbu)} {_um(size.bottom, dbu)} ;',
        f'  ORIGIN {_um(-size.left, dbu)} {_um(-size.bottom, dbu)} ;',
        f'  SIZE {_um(size.width(), dbu)} BY {_um(size.height(), dbu)} ;',
        '  SYMMETRY X Y ;',
    ]
    for port in ports:
        direction, use = directions[port]
        lines += [f'  PIN {port}', f'    DIRECTION {direction} ;', f'    USE {use} ;', '    PORT']
        for metal, b in sorted(pins[port], key=lambda mb: (mb[0], mb[1].left, mb[1].bottom)):
            lines.append(f'      LAYER {kit.LEF_LAYER[metal]} ;')
            lines.append(f'        RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;')
        lines += ['    END', f'  END {port}']

    lines.append('  OBS')
    for metal in METALS:
        layer = layout.find_layer(*kit.LAYERS[metal])
        if layer is None:
            continue
        region = db.Region(top.begin_shapes_rec(layer))
        for port in ports:
            for m, b in pins[port]:
                if m == metal:
                    region -= db.Region(b)
        rects = _rects(region)
        if not rects:
            continue
        lines.append(f'    LAYER {kit.LEF_LAYER[metal]} ;')
        for r in rects:
            lines.append('      RECT ' + ' '.join(_um(v, dbu) for v in r) + ' ;')
    lines += ['  END', f'END {top.name}', '', 'END LIBRARY', '']
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text('\n'.join(lines))
    return lef, size.width() * size.height() * dbu * dbu
