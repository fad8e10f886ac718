* ------------------------------------------------------------------------------
* pair.sp   Two-level test circuit for the probe lists
* ------------------------------------------------------------------------------
.subckt pair OUTP OUTN BIAS VSS units=2 clock=units
XQA   OUTP    BIAS    TAIL    VSS   npn13G2   Nx='clock*2'
XQB   OUTN    BIAS    TAIL    VSS   npn13G2   Nx=1
XMS   TAIL    BIAS    VSS     VSS   sg13_lv_nmos  w=1u l=0.13u
XC1   OUTP    OUTN    cap_cmim  w=5u l=5u
.ends pair

.subckt top A B C VSS
XP1   A   B   C   VSS   pair  units=3
XP2   B   A   C   VSS   pair
.ends top
