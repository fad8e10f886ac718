* ------------------------------------------------------------------------------
* varactor.sp   AC-coupled inversion-mode PMOS varactor pair
* ------------------------------------------------------------------------------

* The gates sit on VTUNE and the diffusions on the tank side, so the tank swing
* never stacks on a gate voltage near VCC. The frequency rises with VTUNE.
.subckt varactor TP TN VTUNE VVAR VCC VSS
.param wvar   = 48u
.param fingers= 48
.param scoup  = 12u

* coupling capacitors
XCCP  TP      SP      cap_cmim        w='scoup' l='scoup'      $ 218 fF, about 1.5 times the varactor Cmax
XCCN  TN      SN      cap_cmim        w='scoup' l='scoup'      $ matches XCCP

* varactors, gates on VTUNE, NWell on VCC
XMVP  SP      VTUNE   SP      VCC     sg13_lv_pmos  w='wvar'  l=0.2u  ng='fingers'  $ 58 to 141 fF, C-V centre at VTUNE = VVAR - 0.4 V
XMVN  SN      VTUNE   SN      VCC     sg13_lv_pmos  w='wvar'  l=0.2u  ng='fingers'  $ matches XMVP

* diffusion bias
XRGP  VVAR    SP      VSS     rppd    w=0.5u    l=6u          $ 3.2 kOhm, light tank load, low FM noise
XRGN  VVAR    SN      VSS     rppd    w=0.5u    l=6u          $ matches XRGP

* wire loads, estimates
XWGP  SP      VSS     cparasitic      c=2f
XWGN  SN      VSS     cparasitic      c=2f
.ends varactor
