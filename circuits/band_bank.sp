* ------------------------------------------------------------------------------
* band_bank.sp   Bit drivers and hold divider of the band bank
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Bit driver
* ------------------------------------------------------------------------------
* GATE follows BIT between GATELOW and GATEHIGH, and so does BITB, whose
* share of the gate line's ripple would otherwise cross a rail. BIAS is the
* complement of GATE between HOLD and LOW.
.subckt band_driver BIT GATE BIAS HOLD LOW GATEHIGH GATELOW VCC VSS
XMN1  BITB    BIT     GATELOW VSS     sg13_lv_nmos  w=0.5u  l=0.13u
XMP1  BITB    BIT     GATEHIGH VCC    sg13_lv_pmos  w=1u    l=0.13u
XMN2  GATE    BITB    GATELOW VSS     sg13_lv_nmos  w=1u    l=0.13u
XMP2  GATE    BITB    GATEHIGH VCC    sg13_lv_pmos  w=2u    l=0.13u
XMN3  BIAS    GATE    LOW     VSS     sg13_lv_nmos  w=0.5u  l=0.13u
XMP3  BIAS    GATE    HOLD    HOLD    sg13_lv_pmos  w=1u    l=0.13u

* The switch gates pick up the tank's common-mode ripple at 2 f0, which the
* small driver can't hold. The cap divides it down to a few millivolts.
XCG   GATE    VSS     cap_cmim        w=12u     l=12u         $ 0.2 pF
.ends band_driver

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------
.subckt band_bank TP TN BAND0 BAND1 BAND2 BAND3 EN G0 G1 G2 G3 S0 S1 S2 S3 VCC VSS
* hold divider, open and discharged while EN is low
XREN  EN      ENS     VSS     rppd    w=0.5u    l=38.6u       $ 20 kOhm, slows the EN edge to 1 ns
XCEN  ENS     VSS     cap_cmim        w=6u      l=6u          $ 54 fF, keeps the kick on ENB within the rails
XMEN  ENB     ENS     VSS     VSS     sg13_lv_nmos  w=2u    l=0.13u   $ ENB falls in about 1 ns into XCENB
XMEP  ENB     ENS     VCC     VCC     sg13_lv_pmos  w=1u    l=0.13u
XCENB ENB     VSS     cap_cmim        w=16u     l=16u         $ 0.4 pF, holds the input edge's kick on ENB to 0.5 mV
XMHS  HTOP    ENB     VCC     VCC     sg13_lv_pmos  w=2u    l=0.13u   $ drop small beside the divider
XCHT  HTOP    VSS     cap_cmim        w=6u      l=6u          $ 54 fF, absorbs the switch gate kick
XRHT  HTOP    HOLD    VSS     rppd    w=0.5u    l=80u         $ with XRHB, HOLD at 0.46 VCC and 20 uA
XRHB  HOLD    LOW     VSS     rppd    w=0.5u    l=58u         $ with XRHT
XRHL  LOW     VSS     VSS     rppd    w=0.5u    l=12u         $ 6 kOhm, LOW at 0.12 V

* ENB slews through the threshold of XMHS and kicks HTOP below VSS through its
* gate overlap. The clamp holds HTOP until XMHS has taken over.
XMHL  HTOP    ENB     VSS     VSS     sg13_lv_nmos  w=2u    l=0.13u

* An on switch sits at LOW, not VSS, so the tank's common-mode ripple on its
* source and drain never takes the gate-to-drain voltage above VCC.
XCLOW LOW     VSS     cap_cmim        w=8u      l=8u          $ 0.1 pF

* The bank holds no centring capacitor. The varactor's compensation segment and
* larger coupling caps take the mean capacitance that the earlier 2 x 5.3 fF pair gave.

* Gate rails about 1% of VCC inside the supplies. A gate line held at a rail
* rides its 2 f0 ripple past that rail, and then the driver and the switch see
* more than VCC. The switch loses 1.6% of its overdrive.
XRGH  VCC         GATEHIGH    VSS  rppd  w=1u    l=3.6u      $ 1 kOhm, holds GATEHIGH against the lines' kicks
XRGU  GATEHIGH    CHAINTOP    VSS  rppd  w=0.5u  l=94u       $ 49 kOhm, 15 uA in the chain
XRGD  CHAINBOTTOM GATELOW     VSS  rppd  w=0.5u  l=94u       $ matches XRGU
XRGL  GATELOW     VSS         VSS  rppd  w=1u    l=3.6u      $ matches XRGH
XCGH  GATEHIGH    VSS         cap_cmim   w=26u   l=26u       $ 1 pF, 1 ns with XRGH
XCGL  GATELOW     VSS         cap_cmim   w=26u   l=26u       $ 1 pF

* The chain is open while EN is low. A single switch would have one side at a
* rail and its gate edge would kick that side out past the rail, so the PMOS
* and NMOS are stacked with their shared node floating between them.
XMGP  CHAINMIDDLE ENB         CHAINTOP    VCC  sg13_lv_pmos  w=2u    l=0.13u   $ drop small beside 98 kOhm
XMGN  CHAINMIDDLE ENS         CHAINBOTTOM VSS  sg13_lv_nmos  w=2u    l=0.13u

* bit drivers
XD0   BAND0   G0      S0      HOLD    LOW     GATEHIGH GATELOW VCC VSS band_driver
XD1   BAND1   G1      S1      HOLD    LOW     GATEHIGH GATELOW VCC VSS band_driver
XD2   BAND2   G2      S2      HOLD    LOW     GATEHIGH GATELOW VCC VSS band_driver
XD3   BAND3   G3      S3      HOLD    LOW     GATEHIGH GATELOW VCC VSS band_driver

.ends band_bank
