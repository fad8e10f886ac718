* ------------------------------------------------------------------------------
* band_bank.sp   Bit drivers and hold divider of the band bank
* ------------------------------------------------------------------------------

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
.subckt band_bank TP TN BAND0 BAND1 BAND2 BAND3 EN G0 G1 G2 G3 S0 S1 S2 S3 VCC VSS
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

* The bank holds no centring capacitor. The varactor's compensation segment and
* larger coupling caps take the mean capacitance that the earlier 2 x 5.3 fF pair gave.

* bit drivers
XD0   BAND0   G0      S0      HOLD    LOW     VCC     VSS     band_driver
XD1   BAND1   G1      S1      HOLD    LOW     VCC     VSS     band_driver
XD2   BAND2   G2      S2      HOLD    LOW     VCC     VSS     band_driver
XD3   BAND3   G3      S3      HOLD    LOW     VCC     VSS     band_driver

.ends band_bank
