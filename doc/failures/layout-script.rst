Layout script traps
===================

These cost time while ``layout/comparator.py`` was written. Each is fixed in
the script.

- A failed script looked like a success. Under ``klayout -zz -r``,
  ``raise SystemExit("message")`` exits with status 0 and prints nothing. The
  script now prints the error and calls ``sys.exit(1)``.
- LVS judged a stale GDS. A failed run left the previous GDS in place. The
  script now deletes its output before it starts.
- pSD notch at the unit array's edge (pSD.b). On a PMOS turned a quarter turn,
  the PCell's pSD reaches 0.3 um past the active across the finger. The row's
  pSD now covers 0.3 um past the active.
- Metal2 area and grid (M2.d). Lone Metal2 via pads broke the 0.144 um2
  minimum area, and centres found by halving fell off the 5 nm grid. Pads are
  taller, tracks at least 0.5 um long, and every coordinate is snapped to
  5 nm.
- A blocked capacitor spine. With its vss vias along the bottom edge, the MIM
  left xa's spine no way to its rail. The vias now run down the outer side.
- ``signoff extract`` on a copy of a configuration writes to
  ``build/signoff/NAME.extract.*`` with the ``name`` inside the file, so a
  scratch copy must carry a name of its own.

The script was later written again with fixed coordinates
(``doc/failures/layout-fixed-coordinates.rst``). Its error exit and the
deletion of a stale GDS carry over, and the spine search named above is gone.

A second planted layout fault made ``signoff run signoff/comparator.toml``
build two layouts at once, and one build stopped with "No such file or
directory: '/tmp/via_stack_code_pre.py'". The kit's PCell library writes its
preprocessed modules to the temporary folder under fixed names and deletes
them after loading, so the two runs deleted each other's files. ``make
layout`` now gives each run a TMPDIR of its own.
