* ------------------------------------------------------------------------------
* iq_out.sp   Follower and limiting CML driver for one quadrature channel
* ------------------------------------------------------------------------------

* Every current runs from NIQ, which is on only with EN and IQEN high. The
* follower bases sit at VDDO and the pair bases at VCC in every mode, and the
* sinks are cascoded from VCC, so with NIQ off the idle emitters float up
* while every npn13G2 stays below 1.6 V.
.subckt iq_out INP INN OUTP OUTN NIQ VCC VDDO VSS

* ------------------------------------------------------------------------------
* Input followers
* ------------------------------------------------------------------------------

* A driver straight on the filter would load each output with about 100 fF.
* The follower takes a few fF instead.
XCIP  INP     BASEP   cap_cmim        w=6u      l=6u        ; 54 fF, about 85% of the filter output at the base
XCIN  INN     BASEN   cap_cmim        w=6u      l=6u        ; 54 fF, about 85% of the filter output at the base
XRBP  VDDO    BASEP   VSS     rppd      w=0.5u    l=39u       ; 20 kOhm, small base current drop
XRBN  VDDO    BASEN   VSS     rppd      w=0.5u    l=39u       ; 20 kOhm, small base current drop

XQFP  VDDO    BASEP   FOLLOWP VSS     npn13G2   Nx=3        ; 0.33 mA per emitter at rest
XQFN  VDDO    BASEN   FOLLOWN VSS     npn13G2   Nx=3        ; 0.33 mA per emitter at rest

* cascoded sinks, two units each
XQCP  FOLLOWP VCC     CASCP   VSS     npn13G2   Nx=2
XQCN  FOLLOWN VCC     CASCN   VSS     npn13G2   Nx=2
XQSP  CASCP   SINKRAIL SINKP  VSS     npn13G2   Nx=2        ; two mirror units, 1 mA
XQSN  CASCN   SINKRAIL SINKN  VSS     npn13G2   Nx=2        ; two mirror units, 1 mA
XRSKP SINKP   VSS     VSS     rppd      w=4u      l=0.5u      ; 50 Ohm, unit 100 Ohm / 2
XRSKN SINKN   VSS     VSS     rppd      w=4u      l=0.5u      ; 50 Ohm, unit 100 Ohm / 2

* At NIQ turn-on the cascode emitter falls before the idle follower emitter
* does. The capacitor couples the two to keep the cascode below 1.6 V.
XCTP  FOLLOWP CASCP   cap_cmim        w=3.6u    l=3.6u      ; 20 fF
XCTN  FOLLOWN CASCN   cap_cmim        w=3.6u    l=3.6u      ; 20 fF

* The sinks turn on about 0.5 ns after the tail, so the follower emitters
* fall from their idle level more slowly than the pair coupling settles. The
* delay stays short because the osc bench judges the power 3.5 ns after IQEN.
XRSR  NIQ     SINKRAIL VSS    rppd      w=1u      l=3.6u      ; 1 kOhm
XCSR  SINKRAIL VSS    cap_cmim        w=18u     l=18u       ; 0.5 pF

* The pair is AC-coupled and biased from VCC, so its tail node stays near
* VCC - Vbe in every mode.
XCDP  FOLLOWP DRIVEP  cap_cmim        w=16u     l=16u       ; 0.38 pF, about 85% of the follower swing
XCDN  FOLLOWN DRIVEN  cap_cmim        w=16u     l=16u       ; 0.38 pF, about 85% of the follower swing
XRDP  VCC     DRIVEP  VSS     rppd      w=1u      l=3.6u      ; 1 kOhm
XRDN  VCC     DRIVEN  VSS     rppd      w=1u      l=3.6u      ; 1 kOhm

* ------------------------------------------------------------------------------
* Cascoded limiting pair
* ------------------------------------------------------------------------------

XQPP  COLLN   DRIVEP  PAIRTAIL VSS    npn13G2   Nx=12       ; 0.75 mA per emitter switched
XQPN  COLLP   DRIVEN  PAIRTAIL VSS    npn13G2   Nx=12       ; 0.75 mA per emitter switched
XQKP  OUTP    CASCB   COLLP   VSS     npn13G2   Nx=12       ; matches the pair
XQKN  OUTN    CASCB   COLLN   VSS     npn13G2   Nx=12       ; matches the pair

* No current flows here with NIQ off.
XRKB  VDDO    CASCB   VSS     rppd      w=0.5u    l=7.5u      ; 4 kOhm
XCKB  CASCB   VDDO    cap_cmim        w=26u     l=26u       ; 1 pF

* tail, 18 units
XQT1  PAIRTAIL NIQ    TAILE1  VSS     npn13G2   Nx=6        ; 9 mA in all
XQT2  PAIRTAIL NIQ    TAILE2  VSS     npn13G2   Nx=6
XQT3  PAIRTAIL NIQ    TAILE3  VSS     npn13G2   Nx=6
XRT1  TAILE1  VSS     VSS     rppd      w=20u     l=1.02u     ; 16.7 Ohm, unit 100 Ohm / 6
XRT2  TAILE2  VSS     VSS     rppd      w=20u     l=1.02u
XRT3  TAILE3  VSS     VSS     rppd      w=20u     l=1.02u

* The snubber holds the tail node down while NIQ rises through the tail Cbc.
XRPT  PAIRTAIL SNUB   VSS     rppd      w=2u      l=3.6u      ; 500 Ohm
XCPT  SNUB    VSS     cap_cmim        w=18u     l=18u       ; 0.5 pF

* pull-ups
XRLP  VDDO    OUTP    VSS     rppd      w=10u     l=2.04u     ; 60 Ohm, more swing than 50 Ohm at the tail's 9 mA
XRLN  VDDO    OUTN    VSS     rppd      w=10u     l=2.04u     ; 60 Ohm, more swing than 50 Ohm at the tail's 9 mA

* wire loads, estimates
XWBP  BASEP   VSS     cparasitic      c=2f
XWBN  BASEN   VSS     cparasitic      c=2f
XWOP  OUTP    VSS     cparasitic      c=20f
XWON  OUTN    VSS     cparasitic      c=20f
.ends iq_out
