* ------------------------------------------------------------------------------
* band_bank.sp   Four-bit binary switched-MIM band bank
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------
* Off-state switch nodes are held at HOLD (about 0.7 V), so that the tank swing
* on top of them keeps every terminal pair of the switch below VCC.
.subckt band_unit TP TN GATE BIAS VSS
XCUP  TP      SWP     cap_cmim        w=3.5u    l=3.5u        $ 19 fF, 1.0% of f per unit
XCUN  TN      SWN     cap_cmim        w=3.5u    l=3.5u        $ matches XCUP
XMSW  SWP     GATE    SWN     VSS     sg13_lv_nmos  w=10u  l=0.13u  ng=10      $ on-state Q of 13, off C of 3.4 fF
XRSP  SWP     BIAS    VSS     rppd    w=0.5u    l=80u         $ 41 kOhm, light tank load
XRSN  SWN     BIAS    VSS     rppd    w=0.5u    l=80u         $ matches XRSP

* wire loads, estimates
XWSP  SWP     VSS     cparasitic      c=1f
XWSN  SWN     VSS     cparasitic      c=1f
.ends band_unit

* ------------------------------------------------------------------------------
* Bit driver
* ------------------------------------------------------------------------------
* GATE follows BIT at VCC level. BIAS is its complement between HOLD and LOW.
.subckt band_driver BIT GATE BIAS HOLD LOW VCC VSS
XMN1  BITB    BIT     VSS     VSS     sg13_lv_nmos  w=0.5u  l=0.13u
XMP1  BITB    BIT     VCC     VCC     sg13_lv_pmos  w=1u    l=0.13u
XMN2  GATE    BITB    VSS     VSS     sg13_lv_nmos  w=1u    l=0.13u
XMP2  GATE    BITB    VCC     VCC     sg13_lv_pmos  w=2u    l=0.13u
XMN3  BIAS    GATE    LOW     VSS     sg13_lv_nmos  w=0.5u  l=0.13u
XMP3  BIAS    GATE    HOLD    HOLD    sg13_lv_pmos  w=1u    l=0.13u

* The switch gates pick up the tank's common-mode ripple at 2 f0, which the
* small driver can't hold. The cap keeps GATE within the rails.
XCG   GATE    VSS     cap_cmim        w=12u     l=12u         $ 0.2 pF
.ends band_driver

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------
.subckt band_bank TP TN BAND0 BAND1 BAND2 BAND3 EN VCC VSS
.param sfix   = 4.85u

* hold divider, open and discharged while EN is low
XREN  EN      ENS     VSS     rppd    w=0.5u    l=38.6u       $ 20 kOhm, slows the EN edge to 1 ns
XCEN  ENS     VSS     cap_cmim        w=6u      l=6u          $ 54 fF, keeps the kick on ENB within the rails
XMEN  ENB     ENS     VSS     VSS     sg13_lv_nmos  w=0.5u  l=0.13u
XMEP  ENB     ENS     VCC     VCC     sg13_lv_pmos  w=1u    l=0.13u
XCENB ENB     VSS     cap_cmim        w=8u      l=8u          $ 0.1 pF
XMHS  HTOP    ENB     VCC     VCC     sg13_lv_pmos  w=2u    l=0.13u   $ drop small beside the divider
XCHT  HTOP    VSS     cap_cmim        w=6u      l=6u          $ 54 fF, absorbs the switch gate kick
XRHT  HTOP    HOLD    VSS     rppd    w=0.5u    l=80u         $ with XRHB, HOLD at 0.46 VCC and 20 uA
XRHB  HOLD    LOW     VSS     rppd    w=0.5u    l=58u         $ with XRHT
XRHL  LOW     VSS     VSS     rppd    w=0.5u    l=12u         $ 6 kOhm, LOW at 0.12 V

* An on switch sits at LOW, not VSS, so the tank's common-mode ripple on its
* source and drain never takes the gate-to-drain voltage above VCC.
XCLOW LOW     VSS     cap_cmim        w=8u      l=8u          $ 0.1 pF

* centring capacitors, an antiparallel pair for symmetry
XCFP  TP      TN      cap_cmim        w='sfix'  l='sfix'       $ 36 fF, centres codes 7 and 8 on 24.125 GHz
XCFN  TN      TP      cap_cmim        w='sfix'  l='sfix'       $ matches XCFP

* bit drivers
XD0   BAND0   G0      S0      HOLD    LOW     VCC     VSS     band_driver
XD1   BAND1   G1      S1      HOLD    LOW     VCC     VSS     band_driver
XD2   BAND2   G2      S2      HOLD    LOW     VCC     VSS     band_driver
XD3   BAND3   G3      S3      HOLD    LOW     VCC     VSS     band_driver

* bit 0, 1 unit
XU0A  TP      TN      G0      S0      VSS     band_unit

* bit 1, 2 units
XU1A  TP      TN      G1      S1      VSS     band_unit
XU1B  TP      TN      G1      S1      VSS     band_unit

* bit 2, 4 units
XU2A  TP      TN      G2      S2      VSS     band_unit
XU2B  TP      TN      G2      S2      VSS     band_unit
XU2C  TP      TN      G2      S2      VSS     band_unit
XU2D  TP      TN      G2      S2      VSS     band_unit

* bit 3, 8 units
XU3A  TP      TN      G3      S3      VSS     band_unit
XU3B  TP      TN      G3      S3      VSS     band_unit
XU3C  TP      TN      G3      S3      VSS     band_unit
XU3D  TP      TN      G3      S3      VSS     band_unit
XU3E  TP      TN      G3      S3      VSS     band_unit
XU3F  TP      TN      G3      S3      VSS     band_unit
XU3G  TP      TN      G3      S3      VSS     band_unit
XU3H  TP      TN      G3      S3      VSS     band_unit
.ends band_bank
