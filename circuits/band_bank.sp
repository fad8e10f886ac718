* ------------------------------------------------------------------------------
* band_bank.sp   Bit drivers, hold divider and centring capacitors
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Bit driver
* ------------------------------------------------------------------------------
* GATE follows BIT at VCC level. BIAS is its complement between HOLD and VSS.
.subckt band_driver BIT GATE BIAS HOLD VCC VSS
XMN1  BITB    BIT     VSS     VSS     sg13_lv_nmos  w=0.5u  l=0.13u
XMP1  BITB    BIT     VCC     VCC     sg13_lv_pmos  w=1u    l=0.13u
XMN2  GATE    BITB    VSS     VSS     sg13_lv_nmos  w=1u    l=0.13u
XMP2  GATE    BITB    VCC     VCC     sg13_lv_pmos  w=2u    l=0.13u
XMN3  BIAS    GATE    VSS     VSS     sg13_lv_nmos  w=0.5u  l=0.13u
XMP3  BIAS    GATE    HOLD    HOLD    sg13_lv_pmos  w=1u    l=0.13u
.ends band_driver

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------
.subckt band_bank TP TN BAND0 BAND1 BAND2 BAND3 EN G0 G1 G2 G3 S0 S1 S2 S3 VCC VSS
.param sfix   = 4.85u

* hold divider, open and discharged while EN is low
XMEN  ENB     EN      VSS     VSS     sg13_lv_nmos  w=0.5u  l=0.13u
XMEP  ENB     EN      VCC     VCC     sg13_lv_pmos  w=1u    l=0.13u
XMHS  HTOP    ENB     VCC     VCC     sg13_lv_pmos  w=2u    l=0.13u   $ drop small beside the divider
XRHT  HTOP    HOLD    VSS     rppd    w=0.5u    l=80u         $ with XRHB, HOLD at 0.46 VCC and 20 uA
XRHB  HOLD    VSS     VSS     rppd    w=0.5u    l=70u         $ with XRHT

* centring capacitors, an antiparallel pair for symmetry
XCFP  TP      TN      cap_cmim        w='sfix'  l='sfix'       $ 36 fF, centres codes 7 and 8 on 24.125 GHz
XCFN  TN      TP      cap_cmim        w='sfix'  l='sfix'       $ matches XCFP

* bit drivers
XD0   BAND0   G0      S0      HOLD    VCC     VSS     band_driver
XD1   BAND1   G1      S1      HOLD    VCC     VSS     band_driver
XD2   BAND2   G2      S2      HOLD    VCC     VSS     band_driver
XD3   BAND3   G3      S3      HOLD    VCC     VSS     band_driver
.ends band_bank
