* ------------------------------------------------------------------------------
* band_array.sp   Switched-MIM units of the band bank, drawn
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------
* Off-state switch nodes are held at HOLD (about 0.7 V), so that the tank swing
* on top of them keeps every terminal pair of the switch below VCC.
.subckt band_unit TP TN GATE BIAS VSS
XCUP  TP      SWP     cap_cmim        w=3.3u    l=3.3u        $ 17 fF, 1.0% of f per unit on the extracted tank
XCUN  TN      SWN     cap_cmim        w=3.3u    l=3.3u        $ matches XCUP
XMSW  SWP     GATE    SWN     VSS     sg13_lv_nmos  w=10u  l=0.13u  ng=2       $ on-state Q of 15, off C of 3.5 fF at HOLD
XRSP  SWP     BIAS    VSS     rppd    w=0.5u    l=9.36u  b=7   $ 41 kOhm, light tank load, 80 um in 8 legs
XRSN  SWN     BIAS    VSS     rppd    w=0.5u    l=9.36u  b=7   $ matches XRSP
.ends band_unit

* ------------------------------------------------------------------------------
* Dummy unit
* ------------------------------------------------------------------------------
* The MIMs and resistors of band_unit with every outer terminal on VSS, no switch.
.subckt band_dummy VSS
XCUP  VSS     SWP     cap_cmim        w=3.3u    l=3.3u
XCUN  VSS     SWN     cap_cmim        w=3.3u    l=3.3u
XRSP  SWP     VSS     VSS     rppd    w=0.5u    l=9.36u  b=7
XRSN  SWN     VSS     VSS     rppd    w=0.5u    l=9.36u  b=7
.ends band_dummy

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
* 3 x 5 units in a ring of 20 dummies. Bit 0 takes the centre and every bit's
* centroid is the array's.
.subckt band_array TP TN G0 G1 G2 G3 S0 S1 S2 S3 VSS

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

* dummy ring
XDM01 VSS     band_dummy
XDM02 VSS     band_dummy
XDM03 VSS     band_dummy
XDM04 VSS     band_dummy
XDM05 VSS     band_dummy
XDM06 VSS     band_dummy
XDM07 VSS     band_dummy
XDM08 VSS     band_dummy
XDM09 VSS     band_dummy
XDM10 VSS     band_dummy
XDM11 VSS     band_dummy
XDM12 VSS     band_dummy
XDM13 VSS     band_dummy
XDM14 VSS     band_dummy
XDM15 VSS     band_dummy
XDM16 VSS     band_dummy
XDM17 VSS     band_dummy
XDM18 VSS     band_dummy
XDM19 VSS     band_dummy
XDM20 VSS     band_dummy
.ends band_array
