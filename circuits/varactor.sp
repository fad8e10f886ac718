* ------------------------------------------------------------------------------
* varactor.sp   AC-coupled inversion-mode NMOS varactor pair
* ------------------------------------------------------------------------------

.subckt varactor TP TN VTUNE VVAR VSS
.param wvar   = 48u
.param fingers= 48
.param scoup  = 12u

* coupling capacitors
XCCP  TP      GP      cap_cmim        w='scoup' l='scoup'      $ 218 fF, about twice the varactor Cmax
XCCN  TN      GN      cap_cmim        w='scoup' l='scoup'      $ matches XCCP

* varactors, source and drain on VTUNE
XMVP  VTUNE   GP      VTUNE   VSS     sg13_lv_nmos  w='wvar'  l=0.2u  ng='fingers'  $ 49 to 122 fF, 2.9% of f over VTUNE
XMVN  VTUNE   GN      VTUNE   VSS     sg13_lv_nmos  w='wvar'  l=0.2u  ng='fingers'  $ matches XMVP

* gate bias
XRGP  VVAR    GP      VSS     rppd    w=0.5u    l=6u          $ 3.2 kOhm, light tank load, low FM noise
XRGN  VVAR    GN      VSS     rppd    w=0.5u    l=6u          $ matches XRGP

* wire loads, estimates
XWGP  GP      VSS     cparasitic      c=2f
XWGN  GN      VSS     cparasitic      c=2f
.ends varactor
