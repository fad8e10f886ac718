* ------------------------------------------------------------------------------
* ind_tank.sp   Centre-tapped tank inductor, lumped, Q of 12
* ------------------------------------------------------------------------------

* The PDK has no inductor model, so each half is an ideal L with the series R
* that gives Q = 12 at 24.125 GHz.
.subckt ind_tank TP TN CT
.param ldiff  = 103p
.param qcoil  = 12
.param fq     = 24.125e9
.param rhalf  = '2*3.14159265*fq*ldiff/2/qcoil'

LP    TP      MIDP    'ldiff/2'       $ with the tank wires, codes 7 and 8 on 24.125 GHz at tt
RP    MIDP    CT      'rhalf'
LN    TN      MIDN    'ldiff/2'       $ matches LP
RN    MIDN    CT      'rhalf'
.ends ind_tank
