# Run inside the KLayout application: place a line from the ODDS library and print what came out.
import pya

library = pya.Library.library_by_name("ODDS")
print("cells:", " ".join(sorted(library.layout().pcell_names())) if library else "none")
layout = pya.Layout()
line = layout.create_cell("odds_line", "ODDS", {"stages": 2})
print("line:", line.bbox().width() if line else "none")
detector = layout.create_cell("odds_detector", "ODDS", {"stages": 4})
print("detector:", detector.bbox().width() if detector else "none")
