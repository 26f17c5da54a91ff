.subckt bp_logic_stub a
r1 a 0 1k
.ends bp_logic_stub
