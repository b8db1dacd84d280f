# DELIBERATE TEST BUG: a planted fault, not part of the design. tests/run_faults.py applies it to a copy of the tree (or of the built GDS) and requires the check below to fail.
# damages: the texts of two pin labels swapped in the top cell lo8_ring of a copy of the built GDS (IREF <-> VTUNE, on their label layer x/25; every shape stays where it is): the reference-current input is labelled VTUNE and the varactor control IREF
# must fail: LVS of lo8_ring: the kit pairs top-level pins by name, so the layout net labelled IREF (wired as VTUNE) meets the schematic's IREF, whose devices differ (the pin-label set is unchanged, so our pin-order check alone would not see it)
# check: lvs lo8_ring
"""Called as `python ring_pin_labels_swapped.py <in.gds> <out.gds> <build_dir>` (build_dir: the folder holding the
design's lo8_ring.gds/.cdl, not needed here). Exits 1 when a label to swap is missing: a fault
that plants nothing must not read as caught."""
import sys

import klayout.db as kdb

TOP = "lo8_ring"
PAIR = ("IREF", "VTUNE")
LABEL_PURPOSE = 25          # the kit's pin-label purpose (Metal4 50/25, TopMetal2 134/25, ...)


def main(argv):
    if len(argv) != 4:
        print(f"usage: {argv[0]} <in.gds> <out.gds> <build_dir>", file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    ly = kdb.Layout()
    ly.read(src)
    top = ly.cell(TOP)
    if top is None:
        print(f"ring_pin_labels_swapped: no cell {TOP} in {src}: nothing planted", file=sys.stderr)
        return 1
    hits = {p: [] for p in PAIR}
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != LABEL_PURPOSE:
            continue
        for sh in top.shapes(li).each(kdb.Shapes.STexts):
            if sh.text_string in hits:
                hits[sh.text_string].append(sh)
    missing = [p for p, v in hits.items() if not v]
    if missing:
        print(f"ring_pin_labels_swapped: no pin label {missing} in the top cell {TOP}: nothing planted", file=sys.stderr)
        return 1
    # all shapes found first, renamed after: a rename inside the loop would be found again
    for a, b in (PAIR, PAIR[::-1]):
        for sh in hits[a]:
            sh.text_string = b
    ly.write(dst)
    print(f"ring_pin_labels_swapped: {TOP}: pin labels {PAIR[0]} ({len(hits[PAIR[0]])} text(s)) and {PAIR[1]} "
          f"({len(hits[PAIR[1]])} text(s)) swapped -> {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
