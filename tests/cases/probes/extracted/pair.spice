* Extracted-style netlist of the probe test pair: parallel devices renamed
.subckt pair OUTP OUTN BIAS VSS
X3 OUTP BIAS TAIL VSS npn13g2 nx=3
X4 OUTP BIAS TAIL VSS npn13g2 nx=3
X5 OUTN BIAS TAIL VSS npn13g2 nx=1
X6 TAIL BIAS VSS VSS sg13_lv_nmos w=1u l=0.13u
C7 OUTP OUTN 5f
.ends pair
