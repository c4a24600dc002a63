* gatlog expander: class-A, 1 uA bias and its DC subtraction
.subckt gatlog_expander vdd vss out vstate vlg vbp vcg
xm2 dm vstate vlg vss sg13_lv_nmos w=80u l=2.5u ng=20 ; matches the compressor
xk2 out vcg dm vss sg13_lv_nmos w=50u l=2u ng=10 ; holds dm at the compressor drain level against DIBL
xps1 out vbp vdd vdd sg13_lv_pmos w=4u l=4u ; five vbp units subtract the 1 uA bias
xps2 out vbp vdd vdd sg13_lv_pmos w=4u l=4u
xps3 out vbp vdd vdd sg13_lv_pmos w=4u l=4u
xps4 out vbp vdd vdd sg13_lv_pmos w=4u l=4u
xps5 out vbp vdd vdd sg13_lv_pmos w=4u l=4u
.ends gatlog_expander
