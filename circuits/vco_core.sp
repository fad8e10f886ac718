* ------------------------------------------------------------------------------
* vco_core.sp   Cross-coupled npn13G2 pair with capacitive base drive
* ------------------------------------------------------------------------------

* n = 1 + C2/C1 is set with the series value of C1 and C2 held at cser, so the
* tank load barely moves with n. The HBT input capacitance adds to C2, which
* makes the effective ratio at 24 GHz higher than n.
*
* Sizes settled for layout: Q1 and Q2 Nx = 10 (two halves each), n = 1.5, cser = 130 fF (C1 =
* 390 fF, C2 = 195 fF), base rppd w = 1 um, l = 11 um. n and cser are
* parameters with these defaults only so that sweeps/sweep_n.py can vary n;
* vco24 uses the defaults. n = 1.5 comes from the sweep on the macro's own bias
* (doc/sweep_n.rst): at equal loop gain a smaller n needs less tail current and
* so less amplitude, which clears the forward Vbc limit at ss_cold. cser stays
* at 130 fF: at n = 1.5 the AC resonance falls by 1.9%, but the smaller
* amplitude raises the transient frequency by about as much, and the tune
* bench trims tt to code 9 and ss_cold to code 5 as it did at n = 2. A smaller
* cser (108 fF, 95 fF) moved every corner one or two codes up and left
* ff_cold no code to spare.
.subckt vco_core TP TN TAIL VB VSS n=1.5 cser=130f
.param cone   = 'cser*n/(n-1)'
.param ctwo   = 'cser*n'
.param width  = 13.17u
.param lone   = 'cone/1.5e-3/width'
.param ltwo   = 'ctwo/1.5e-3/width'

* switching pair, each side in two halves placed Q1A Q2A Q2B Q1B for a common centroid
XQ1A  TP      B1      TAIL    VSS     npn13G2   Nx=5                $ with XQ1B 10 emitters, about 0.8 mA each at the current peak, 4.4 mA tail
XQ1B  TP      B1      TAIL    VSS     npn13G2   Nx=5                $ matches XQ1A
XQ2A  TN      B2      TAIL    VSS     npn13G2   Nx=5                $ matches XQ1A
XQ2B  TN      B2      TAIL    VSS     npn13G2   Nx=5                $ matches XQ1A

* base dividers
XC1P  TP      B2      cap_cmim        w='width' l='lone'       $ 390 fF at n = 1.5
XC1N  TN      B1      cap_cmim        w='width' l='lone'       $ matches XC1P
XC2P  B1      VSS     cap_cmim        w='width' l='ltwo'       $ 195 fF at n = 1.5, the HBT input C adds to it
XC2N  B2      VSS     cap_cmim        w='width' l='ltwo'       $ matches XC2P

* base bias
XRB1  VB      B1      VSS     rppd    w=1u      l=11u         $ 2.9 kOhm, far above the base-node reactance
XRB2  VB      B2      VSS     rppd    w=1u      l=11u         $ matches XRB1

.ends vco_core
