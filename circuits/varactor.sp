* ------------------------------------------------------------------------------
* varactor.sp   AC-coupled PMOS varactor pair with compensation segment
* ------------------------------------------------------------------------------

* The gates sit on VTUNE and the diffusions on the tank side, so the tank swing
* never stacks on a gate voltage near VCC. The frequency rises with VTUNE.
*
* The compensation segment shares the diffusions, so VVAR sets its C-V centre
* as it sets the tuning pair's, and its overdrive is VCOMP against the
* replica's 0.75 V. VCOMP rises with temperature, which depletes the segment
* and offsets the tank's fall of about 1.2 MHz/C.
.subckt varactor TP TN VTUNE VVAR VCOMP VCC VSS
.param wvar   = 52u
.param fingers= 52
.param wcoup  = 34u
.param lcoup  = 21u
.param wseg   = 4u
.param segment= 4

* coupling capacitors
XCCP  TP      SP      cap_cmim        w='wcoup' l='lcoup'      $ 1.1 pF, 21 um tall to keep the cell's tank wires short; c_ratio 1.37 or more with the segment
XCCN  TN      SN      cap_cmim        w='wcoup' l='lcoup'      $ matches XCCP

* varactors, gates on VTUNE, NWell on VCC; each side in two halves placed P N N P
XMVPA SP      VTUNE   SP      VCC     sg13_lv_pmos  w='wvar/2'  l=0.2u  ng='fingers/2'  $ with XMVPB 63 to 153 fF; 0.3 to 1.2 V spans 620 MHz or more at every corner
XMVPB SP      VTUNE   SP      VCC     sg13_lv_pmos  w='wvar/2'  l=0.2u  ng='fingers/2'  $ matches XMVPA
XMVNA SN      VTUNE   SN      VCC     sg13_lv_pmos  w='wvar/2'  l=0.2u  ng='fingers/2'  $ matches XMVPA
XMVNB SN      VTUNE   SN      VCC     sg13_lv_pmos  w='wvar/2'  l=0.2u  ng='fingers/2'  $ matches XMVPA

* compensation segment, gates on VCOMP; each half is a finger at both ends of its row.
* The long channel gives more change of capacitance per fF of overlap and
* junction, so the band loses fewer codes to the segment's mean capacitance.
XMCPA SP      VCOMP   SP      VCC     sg13_lv_pmos  w='wseg/2'  l=0.9u  ng='segment/2'  $ with XMCPB, about 200 MHz of tank over -40 to 125 C at tt
XMCPB SP      VCOMP   SP      VCC     sg13_lv_pmos  w='wseg/2'  l=0.9u  ng='segment/2'  $ matches XMCPA
XMCNA SN      VCOMP   SN      VCC     sg13_lv_pmos  w='wseg/2'  l=0.9u  ng='segment/2'  $ matches XMCPA
XMCNB SN      VCOMP   SN      VCC     sg13_lv_pmos  w='wseg/2'  l=0.9u  ng='segment/2'  $ matches XMCPA

* diffusion bias
XRGP  VVAR    SP      VSS     rppd    w=0.5u    l=6u          $ 3.2 kOhm, light tank load, low FM noise
XRGN  VVAR    SN      VSS     rppd    w=0.5u    l=6u          $ matches XRGP

.ends varactor
