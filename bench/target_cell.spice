* memory target cell: the retention load of every timer testbench
.subckt target_cell WL BL SN VSS
* ACCESS DEVICE
* nominal in mismatch runs, so the ratio's spread is the replica's alone
XN SN WL BL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p pd=0.98u as=0.051p ps=0.98u mm_ok=0
* STORAGE CAP
XC VSS SN cap_cmim w=3.6u l=3.6u mm_ok=0
.ends target_cell
