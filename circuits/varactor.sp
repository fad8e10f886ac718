* ------------------------------------------------------------------------------
* varactor.sp   AC-coupled inversion-mode PMOS varactor pair
* ------------------------------------------------------------------------------

* The gates sit on VTUNE and the diffusions on the tank side, so the tank swing
* never stacks on a gate voltage near VCC. The frequency rises with VTUNE.
.subckt varactor TP TN VTUNE VVAR VCC VSS
.param wvar   = 48u
.param fingers= 48
.param scoup  = 17u

* coupling capacitors
XCCP  TP      SP      cap_cmim        w='scoup' l='scoup'      $ 436 fF, about 3 times the varactor Cmax, for range
XCCN  TN      SN      cap_cmim        w='scoup' l='scoup'      $ matches XCCP

* varactors, gates on VTUNE, NWell on VCC; each side in two halves placed P N N P
XMVPA SP      VTUNE   SP      VCC     sg13_lv_pmos  w='wvar/2'  l=0.2u  ng='fingers/2'  $ with XMVPB 58 to 141 fF, C-V centre at VTUNE = VVAR - 0.4 V
XMVPB SP      VTUNE   SP      VCC     sg13_lv_pmos  w='wvar/2'  l=0.2u  ng='fingers/2'  $ matches XMVPA
XMVNA SN      VTUNE   SN      VCC     sg13_lv_pmos  w='wvar/2'  l=0.2u  ng='fingers/2'  $ matches XMVPA
XMVNB SN      VTUNE   SN      VCC     sg13_lv_pmos  w='wvar/2'  l=0.2u  ng='fingers/2'  $ matches XMVPA

* diffusion bias
XRGP  VVAR    SP      VSS     rppd    w=0.5u    l=6u          $ 3.2 kOhm, light tank load, low FM noise
XRGN  VVAR    SN      VSS     rppd    w=0.5u    l=6u          $ matches XRGP

.ends varactor
