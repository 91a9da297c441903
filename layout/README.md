Magic Tcl layout script of the slicer. Not built yet.
