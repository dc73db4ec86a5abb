* A kit subcircuit without mm_ok
.subckt cell a vss
xtap a vss ptap1
.ends cell
