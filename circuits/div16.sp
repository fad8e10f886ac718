* ------------------------------------------------------------------------------
* div16.sp   Four CML toggle stages and a 100 Ohm output driver
* ------------------------------------------------------------------------------

* Stages 2 to 4 are AC-coupled and biased from VCC, as is the driver cascode
* base, so every tail collector stays below 1.5 V while the stages are off. A
* follower level shift between stages would float towards VDDO with NDIV off
* and lose that hold.
.subckt div16 CKP CKN DIVP DIVN NDIV VCC VDDO VSS

* ------------------------------------------------------------------------------
* stage 1
* ------------------------------------------------------------------------------
X1M   S1N     S1P     CKP     CKN     M1P     M1N     NDIV    VDDO    VSS    cml_latch units=3 ; 31.5 GHz at ss_hot
X1S   M1P     M1N     CKN     CKP     S1P     S1N     NDIV    VDDO    VSS    cml_latch units=3 ; 31.5 GHz at ss_hot

* ------------------------------------------------------------------------------
* stage 2
* ------------------------------------------------------------------------------
XC2P  S1P     C2P     cap_cmim        w=10u     l=10u       ; 150 fF, 1.5 ns with the bias resistor
XC2N  S1N     C2N     cap_cmim        w=10u     l=10u       ; 150 fF, 1.5 ns with the bias resistor
XR2P  VCC     C2P     VSS     rppd      w=0.5u    l=19.5u     ; 10 kOhm
XR2N  VCC     C2N     VSS     rppd      w=0.5u    l=19.5u     ; 10 kOhm
X2M   S2N     S2P     C2P     C2N     M2P     M2N     NDIV    VDDO    VSS    cml_latch units=1 nxclock=2
X2S   M2P     M2N     C2N     C2P     S2P     S2N     NDIV    VDDO    VSS    cml_latch units=1 nxclock=2

* ------------------------------------------------------------------------------
* stage 3
* ------------------------------------------------------------------------------
XC3P  S2P     C3P     cap_cmim        w=10u     l=10u       ; 150 fF
XC3N  S2N     C3N     cap_cmim        w=10u     l=10u       ; 150 fF
XR3P  VCC     C3P     VSS     rppd      w=0.5u    l=19.5u     ; 10 kOhm
XR3N  VCC     C3N     VSS     rppd      w=0.5u    l=19.5u     ; 10 kOhm
X3M   S3N     S3P     C3P     C3N     M3P     M3N     NDIV    VDDO    VSS    cml_latch units=1 nxclock=2
X3S   M3P     M3N     C3N     C3P     S3P     S3N     NDIV    VDDO    VSS    cml_latch units=1 nxclock=2

* ------------------------------------------------------------------------------
* stage 4
* ------------------------------------------------------------------------------
XC4P  S3P     C4P     cap_cmim        w=10u     l=10u       ; 150 fF
XC4N  S3N     C4N     cap_cmim        w=10u     l=10u       ; 150 fF
XR4P  VCC     C4P     VSS     rppd      w=0.5u    l=19.5u     ; 10 kOhm
XR4N  VCC     C4N     VSS     rppd      w=0.5u    l=19.5u     ; 10 kOhm
X4M   S4N     S4P     C4P     C4N     M4P     M4N     NDIV    VDDO    VSS    cml_latch units=1 nxclock=2
X4S   M4P     M4N     C4N     C4P     S4P     S4N     NDIV    VDDO    VSS    cml_latch units=1 nxclock=2

* ------------------------------------------------------------------------------
* output driver
* ------------------------------------------------------------------------------
XRPP  VDDO    DIVP    VSS     rppd      w=2u      l=0.5u      ; 100 Ohm, 0.33 Vpp differential into 100 Ohm
XRPN  VDDO    DIVN    VSS     rppd      w=2u      l=0.5u      ; 100 Ohm, 0.33 Vpp differential into 100 Ohm
XQDP  DIVN    S4P     DRIVE   VSS     npn13G2   Nx=5        ; 1.1 mA per emitter at the peak
XQDN  DIVP    S4N     DRIVE   VSS     npn13G2   Nx=5        ; 1.1 mA per emitter at the peak
XQDC  DRIVE   VCC     DRIVEC  VSS     npn13G2   Nx=10
XQDM  DRIVEC  NDIV    DRIVES  VSS     npn13G2   Nx=10       ; ten mirror units, 5 mA
XRDS  DRIVES  VSS     VSS     rppd      w=20u     l=0.5u      ; 10 Ohm

* Couples the idle pair emitters down with the cascode emitter when NDIV rises,
* to keep the cascode below 1.5 V at turn-on.
XCDT  DRIVE   DRIVEC  cap_cmim        w=5.2u    l=5.2u      ; 40 fF

* wire loads, estimates
XWS1P S1P     VSS     cparasitic      c=4f
XWS1N S1N     VSS     cparasitic      c=4f
XWC2P C2P     VSS     cparasitic      c=3f
XWC2N C2N     VSS     cparasitic      c=3f
XWC3P C3P     VSS     cparasitic      c=3f
XWC3N C3N     VSS     cparasitic      c=3f
XWC4P C4P     VSS     cparasitic      c=3f
XWC4N C4N     VSS     cparasitic      c=3f
XWOP  DIVP    VSS     cparasitic      c=20f
XWON  DIVN    VSS     cparasitic      c=20f
.ends div16
