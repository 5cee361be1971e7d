* trim_codes.inc   tester's trim measurement codes (generated)
* Written by benches/trim_codes.py from the typical design table
* (sp bench at tt, state 3); do not edit by hand.
.control
set trim_codes = ( 0 6 11 16 21 24 28 31 34 37 41 44 48 52 57 63 )
.endc
