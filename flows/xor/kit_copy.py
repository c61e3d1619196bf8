#!/usr/bin/env python3
"""Fault-harness input: a GDS holding a kit cell under one of our names
(what the guard must catch). usage: $PYTHON_EXE kit_copy.py KITCELL NEWNAME OUT.gds"""
import os
import sys

import klayout.db as db

kit = db.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
src = kit.cell(sys.argv[1])
out = db.Layout()
out.dbu = kit.dbu
dst = out.create_cell(sys.argv[2])
dst.copy_tree(src)
out.write(sys.argv[3])
print("KIT-COPY-DONE")
