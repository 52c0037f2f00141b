"""Port pins and labels on metal in the top cell, where the sign-off LVS reads them."""

from cuecells.kit import SG13G2

METALS = ("Metal1", "Metal2", "TopMetal1", "TopMetal2")


def pin(layout, cell, net, box, metal="Metal1", tech=SG13G2):
    """Draw box on metal with its pin shape and the net's label at its centre; box is in nm."""
    import klayout.db as db

    if metal not in METALS:
        raise ValueError(f"pins go on {', '.join(METALS)}, not {metal!r}")
    if not net or any(character.isspace() for character in net):
        raise ValueError(f"a port name must be one word, not {net!r}")
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"the pin box of {net} is empty: {box}")
    shape = db.Box(x0, y0, x1, y1)
    for purpose in ("", ".pin"):
        cell.shapes(layout.layer(*tech.layer(metal + purpose).pair)).insert(shape)
    text = db.Text(net, db.Trans(shape.center().x, shape.center().y))
    cell.shapes(layout.layer(*tech.layer(metal + ".text").pair)).insert(text)
