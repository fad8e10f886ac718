* ------------------------------------------------------------------------------
* bias.sp   Reference mirrors, core tail, VB, VVAR and rails
* ------------------------------------------------------------------------------

.subckt bias IREF EN DIVEN IQEN ITRIM0 ITRIM1 ITRIM2 TAIL VB VVAR VCOMP NBUF NPAIR NCAS
+ NDIVIN NDIV NIQIN NIQ VCC VDDO VSS

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

* Input edges are slowed to about 1 ns. A standard-cell edge on the bare
* gates kicks the inverter outputs up to 80 mV beyond the rails.
xrenin    EN            en_slow       VSS  rppd  w=0.5u   l=38.6u              $ 20 kOhm
xcenin    en_slow       VSS           cap_cmim  w=6u    l=6u                   $ 54 fF
xrdvin    DIVEN         diven_slow    VSS  rppd  w=0.5u   l=38.6u              $ 20 kOhm
xcdvin    diven_slow    VSS           cap_cmim  w=6u    l=6u                   $ 54 fF
xriqin    IQEN          iqen_slow     VSS  rppd  w=0.5u   l=38.6u              $ 20 kOhm
xciqin    iqen_slow     VSS           cap_cmim  w=6u    l=6u                   $ 54 fF

* enable inverters
xmen1p    enable_bar    en_slow       VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmen1n    enable_bar    en_slow       VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmen2p    enable_int    enable_bar    VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmen2n    enable_int    enable_bar    VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u

* divider enable from EN and DIVEN
xmdv1p    divider_off   enable_int    VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmdv2p    divider_off   diven_slow    VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmdv1n    divider_off   enable_int    divider_mid   VSS  sg13_lv_nmos  w=2u     l=0.13u
xmdv2n    divider_mid   diven_slow    VSS           VSS  sg13_lv_nmos  w=2u     l=0.13u
xmdv3p    divider_on    divider_off   VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmdv3n    divider_on    divider_off   VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u

* quadrature enable from EN and IQEN
xmiq1p    iq_off        enable_int    VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmiq2p    iq_off        iqen_slow     VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmiq1n    iq_off        enable_int    iq_mid        VSS  sg13_lv_nmos  w=2u     l=0.13u
xmiq2n    iq_mid        iqen_slow     VSS           VSS  sg13_lv_nmos  w=2u     l=0.13u
xmiq3p    iq_on         iq_off        VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmiq3n    iq_on         iq_off        VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u

* buffer pair enable, EN high and IQEN low
xmpr1p    pair_mid      iqen_slow     VCC           VCC  sg13_lv_pmos  w=4u     l=0.13u
xmpr2p    pair_on       enable_bar    pair_mid      VCC  sg13_lv_pmos  w=4u     l=0.13u
xmpr1n    pair_on       iqen_slow     VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmpr2n    pair_on       enable_bar    VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmpr3p    pair_off      pair_on       VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmpr3n    pair_off      pair_on       VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u

* The control nets fan out to many gates whose drains swing. These caps hold
* each net within a few millivolts of its rail while a neighbour switches.
xcenb     enable_bar    VSS           cap_cmim  w=18u   l=18u                  $ 0.5 pF, edges of about 1 ns
xceni     enable_int    VSS           cap_cmim  w=18u   l=18u                  $ 0.5 pF, edges of about 1 ns
xcdvoff   divider_off   VSS           cap_cmim  w=8u    l=8u                   $ 0.1 pF
xcdvon    divider_on    VSS           cap_cmim  w=8u    l=8u                   $ 0.1 pF
xciqoff   iq_off        VSS           cap_cmim  w=8u    l=8u                   $ 0.1 pF
xciqon    iq_on         VSS           cap_cmim  w=8u    l=8u                   $ 0.1 pF
xcproff   pair_off      VSS           cap_cmim  w=8u    l=8u                   $ 0.1 pF
xcpron    pair_on       VSS           cap_cmim  w=8u    l=8u                   $ 0.1 pF

* trim inverters
xmt0ap    trim_bar0     ITRIM0        VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmt0an    trim_bar0     ITRIM0        VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmt0bp    trim_int0     trim_bar0     VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmt0bn    trim_int0     trim_bar0     VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmt1ap    trim_bar1     ITRIM1        VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmt1an    trim_bar1     ITRIM1        VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmt1bp    trim_int1     trim_bar1     VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmt1bn    trim_int1     trim_bar1     VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmt2ap    trim_bar2     ITRIM2        VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmt2an    trim_bar2     ITRIM2        VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmt2bp    trim_int2     trim_bar2     VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xmt2bn    trim_int2     trim_bar2     VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u

* ------------------------------------------------------------------------------
* Reference input and PMOS master
* ------------------------------------------------------------------------------

* IREF diode
xqin      IREF          IREF          ref_emitter   VSS  npn13G2  Nx=1
xrin      ref_emitter   VSS           VSS  rppd  w=1u     l=3.6u               $ 1 kOhm, pin near 0.9 V

* IREF is steered to VSS when EN is low so the bench source never opens.
xmsteer   IREF          enable_bar    VSS           VSS  sg13_lv_nmos  w=4u     l=0.13u

* master sink, 8x IREF
xqpm      master_sink   IREF          pm_emitter    VSS  npn13G2  Nx=8         $ 0.8 mA slews the master gate line in about 2 ns
xrpm      pm_emitter    VSS           VSS  rppd  w=8u     l=3.6u               $ 125 Ohm, 8x the IREF leg

* The series NMOS holds the sink collector at VSS when EN is low, because the
* master gate then rises to VCC and would put VCC across the npn13G2.
xmpmsw    master_gate   enable_int    master_sink   VSS  sg13_lv_nmos  w=8u     l=0.13u
xmpmhold  master_sink   enable_bar    VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u

xmpm      master_gate   master_gate   VCC           VCC  sg13_lv_pmos  w=77.6u  l=0.5u  ng=8   $ 800 uA, trimmed for the 3% Vds loss of the outputs
xmpmoff   master_gate   enable_int    VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u

* ------------------------------------------------------------------------------
* Core tail
* ------------------------------------------------------------------------------

* The tail is 4.4 mA at ITRIM code 4 (tt), set by the loop-gain window of 2 at
* ss_hot and 5 at ff_cold on the extracted tank with its drawn wires. The
* amplitude it gives keeps forward Vbc of the pair below Vbe(T) - 0.45 V.
*
* ITRIM[2:0] adds binary slices to the fixed part of the tail reference: each
* code adds about 8% of the code-4 current (the itrim bench reads 7.4% to 8.3% a
* step at the corners, and its rows hold every step between 6% and 10%), code 0
* gives 68% and code 7 gives 124% of code 4. The tester sets ITRIM with the band
* code: 1 at codes 0 and 1, 2 at codes 2 and 3, 3 at codes 4 to 6 and 4 above
* (model/trim_band.sv). The swing grows towards the low codes, where the fewest
* bank switches are on, and the lower tail there keeps the pair's forward Vbc
* within its limit at the slow corners while the loop gain stays near its code-8
* value. The benches run each code at its ITRIM.
*
* reference current, fixed part and binary slices
xmtfix    tail_base     master_gate   VCC           VCC  sg13_lv_pmos  w=15.35u l=0.5u  ng=4   $ 153 uA, 3.1 mA at code 0
xmtb0     tail_base     gate_trim0    VCC           VCC  sg13_lv_pmos  w=1.80u  l=0.5u  ng=1   $ 8% of the code-4 tail per code
xmtb1     tail_base     gate_trim1    VCC           VCC  sg13_lv_pmos  w=3.61u  l=0.5u  ng=1
xmtb2     tail_base     gate_trim2    VCC           VCC  sg13_lv_pmos  w=7.21u  l=0.5u  ng=2

* slice gate switches
xmg0n     master_gate   trim_int0     gate_trim0    VSS  sg13_lv_nmos  w=1u     l=0.13u
xmg0p     master_gate   trim_bar0     gate_trim0    VCC  sg13_lv_pmos  w=1u     l=0.13u
xmg0off   gate_trim0    trim_int0     VCC           VCC  sg13_lv_pmos  w=1u     l=0.13u
xmg1n     master_gate   trim_int1     gate_trim1    VSS  sg13_lv_nmos  w=1u     l=0.13u
xmg1p     master_gate   trim_bar1     gate_trim1    VCC  sg13_lv_pmos  w=1u     l=0.13u
xmg1off   gate_trim1    trim_int1     VCC           VCC  sg13_lv_pmos  w=1u     l=0.13u
xmg2n     master_gate   trim_int2     gate_trim2    VSS  sg13_lv_nmos  w=1u     l=0.13u
xmg2p     master_gate   trim_bar2     gate_trim2    VCC  sg13_lv_pmos  w=1u     l=0.13u
xmg2off   gate_trim2    trim_int2     VCC           VCC  sg13_lv_pmos  w=1u     l=0.13u

* reference diode and 20x tail
xqtref    tail_base     tail_base     tref_emitter  VSS  npn13G2  Nx=1
xrtref    tref_emitter  VSS           VSS  rppd  w=8u     l=1.27u              $ 50 Ohm, 5x the tail degeneration
xqtail1   TAIL          tail_base     tail_e1       VSS  npn13G2  Nx=5         $ 0.24 mA per emitter at code 4, 20x the reference
xqtail2   TAIL          tail_base     tail_e2       VSS  npn13G2  Nx=5
xqtail3   TAIL          tail_base     tail_e3       VSS  npn13G2  Nx=5
xqtail4   TAIL          tail_base     tail_e4       VSS  npn13G2  Nx=5
xrtail1   tail_e1       VSS           VSS  rppd  w=20u    l=0.5u               $ 10 Ohm, 12 mV at 1.2 mA; the tail keeps Vce 0.40 V or more (tune)
xrtail2   tail_e2       VSS           VSS  rppd  w=20u    l=0.5u
xrtail3   tail_e3       VSS           VSS  rppd  w=20u    l=0.5u
xrtail4   tail_e4       VSS           VSS  rppd  w=20u    l=0.5u
xctail    tail_base     VSS           cap_cmim  w=26u   l=26u                  $ 1 pF, shunts reference noise at 2 f0; 0.2 ns with the 0.16 kOhm leg
xmtoff    tail_base     enable_bar    VSS           VSS  sg13_lv_nmos  w=2u     l=0.13u

* ------------------------------------------------------------------------------
* VB
* ------------------------------------------------------------------------------

* VB is a diode on an rppd fed from the master, so the core's tail node sits a
* fixed I*R above VSS at every supply, with no amplifier and no loop. The drop
* covers the tail devices' Vce with the 2 f0 ripple of the tail node on top.
* The leg turns off with the master when EN is low, and 0.8 mA into 0.2 pF
* brings VB up within about 4 ns of EN.
xmvb      VB            master_gate   VCC           VCC  sg13_lv_pmos  w=77.6u  l=0.5u  ng=8   $ 800 uA, equal to the master
xqvbd     VB            VB            vbd_emitter   VSS  npn13G2  Nx=2
xrvbd     vbd_emitter   VSS           VSS  rppd  w=4u     l=9.17u              $ 0.62 kOhm, 0.50 V at 0.8 mA, tail node 0.52 V oscillating (tt)
xcvb      VB            VSS           cap_cmim  w=11.5u l=11.5u                $ 0.2 pF

* ------------------------------------------------------------------------------
* VVAR
* ------------------------------------------------------------------------------

* The replica has about 0.1 V of headroom at ss_cold, so it gets its own PMOS
* mirror run near weak inversion instead of a copy of the master.
xqvs      vvar_sink     IREF          vs_emitter    VSS  npn13G2  Nx=1
xrvs      vs_emitter    VSS           VSS  rppd  w=1u     l=3.6u
xmvssw    vvar_gate     enable_int    vvar_sink     VSS  sg13_lv_nmos  w=2u     l=0.13u
xmvshold  vvar_sink     enable_bar    VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xmvd      vvar_gate     vvar_gate     VCC           VCC  sg13_lv_pmos  w=100u   l=1u    ng=10
xmvdoff   vvar_gate     enable_int    VCC           VCC  sg13_lv_pmos  w=1u     l=0.13u

* replica of one varactor half, its gate held at the 0.75 V tuning centre
xmvv      replica_source vvar_gate    VCC           VCC  sg13_lv_pmos  w=20u    l=1u    ng=2   $ 20 uA
xmrep     replica_gate  replica_gate  replica_source VCC sg13_lv_pmos  w=48u    l=0.2u  ng=48  $ varactor half, 0.4 uA per finger at its C-V centre

* The gate reference is a VCC ratio, so no rppd sheet spread enters the C-V
* centre. Its Thevenin resistance adds the replica current on top.
xmrefsw   reference_top enable_bar    VCC           VCC  sg13_lv_pmos  w=4u     l=0.13u
xrreft    reference_top replica_gate  VSS  rppd  w=1u     l=40.6u              $ 10.7 kOhm
xcreft    reference_top VSS           cap_cmim  w=8u    l=8u                   $ 0.1 pF, absorbs the switch gate kick
xrrefb    replica_gate  VSS           VSS  rppd  w=1u     l=35.6u              $ 9.4 kOhm, 0.70 V plus 0.1 V from the replica

* Low-pass against 1 MHz noise on the varactor source and drain. Nothing
* speeds it up, so VVAR settles in tens of microseconds after EN, a stated
* wait. It is held at VCC while EN is low, because a varactor at VVAR = 0 V
* would see VCC plus the tank swing from its diffusion to the NWell. The
* replica then draws about 1.5 uA through the filter resistor.
xrvvf     replica_source VVAR         VSS  rppd  w=0.5u   l=1557u              $ 800 kOhm
xcvvf     VVAR          VSS           cap_cmim  w=73u   l=73u                  $ 8 pF, 6.4 us
xmvvpre   VVAR          enable_int    VCC           VCC  sg13_lv_pmos  w=1u     l=0.13u

* ------------------------------------------------------------------------------
* VCOMP
* ------------------------------------------------------------------------------

* VCOMP is VCC less the Vbe of a diode, so it rises by about 1.3 mV/C and
* takes the compensation segment from inversion towards depletion as the tank
* slows with temperature. Its VCC dependence is an offset that the 27 C trim
* absorbs.
xqcs      comp_sink     IREF          cs_emitter    VSS  npn13G2  Nx=1         $ about 15 uA, set by its emitter resistor
xrcs      cs_emitter    VSS           VSS  rppd  w=1u     l=36u                $ 10 kOhm; the low density gives the diode 1.3 mV/C
xmcssw    comp_diode    enable_int    comp_sink     VSS  sg13_lv_nmos  w=2u     l=0.13u
xmcshold  comp_sink     enable_bar    VSS           VSS  sg13_lv_nmos  w=1u     l=0.13u
xqcd      VCC           VCC           comp_diode    VSS  npn13G2  Nx=4         $ VCOMP 0.80 V at tt; at Nx = 20 the tank kick stalled the transient
xccd      comp_diode    VSS           cap_cmim  w=8u    l=8u                   $ 0.1 pF, absorbs the switch gate kick at EN, which took the switch 8 mV past VCC

* Low-pass against 1 MHz noise on the segment gates, as for VVAR. VCOMP is held
* at VCC while EN is low, where the segment gates then sit with VVAR.
xrcf      comp_diode    VCOMP         VSS  rppd  w=0.5u   l=778u               $ 400 kOhm
xccf      VCOMP         VSS           cap_cmim  w=73u   l=73u                  $ 8 pF, 3.2 us
xmcpre    VCOMP         enable_int    VCC           VCC  sg13_lv_pmos  w=1u     l=0.13u

* ------------------------------------------------------------------------------
* Rails for the buffer, the divider and the quadrature outputs
* ------------------------------------------------------------------------------

* The rail clamps let go about 2 ns after EN rises. Released at once, the
* rails float while the master gate falls, and its coupling through the
* large mirror PMOS pulls them below VSS. The kick that gets past a clamp
* scales with its on-resistance, so the clamps are wide and the hold caps
* small enough to keep the release time with the larger clamp gates.
xrhold    enable_bar    rail_hold     VSS  rppd  w=0.5u   l=38.6u              $ 20 kOhm
xchold    rail_hold     VSS           cap_cmim  w=6u    l=6u                   $ 54 fF, 2 ns with xrhold and the clamp gates
xrdhold   divider_off   divider_hold  VSS  rppd  w=0.5u   l=38.6u
xcdhold   divider_hold  VSS           cap_cmim  w=7.5u  l=7.5u                 $ 85 fF, one clamp gate on this line
xrphold   pair_off      pair_hold     VSS  rppd  w=0.5u   l=38.6u
xcphold   pair_hold     VSS           cap_cmim  w=7.5u  l=7.5u                 $ 85 fF
xriqhold  iq_off        iq_hold       VSS  rppd  w=0.5u   l=38.6u
xciqhold  iq_hold       VSS           cap_cmim  w=7.5u  l=7.5u                 $ 85 fF

* NBUF, 1 unit, the buffer's follower sinks
xmnbuf    NBUF          master_gate   VCC           VCC  sg13_lv_pmos  w=50u    l=0.5u  ng=5   $ 0.5 mA, 8 units
xqnbuf1   NBUF          NBUF          nbuf_e1       VSS  npn13G2  Nx=1
xrnbuf1   nbuf_e1       VSS           VSS  rppd  w=4u     l=1.27u              $ 100 Ohm unit
xmnbufoff NBUF          rail_hold     VSS           VSS  sg13_lv_nmos  w=20u    l=0.13u              $ half the kick of 10 um
xcnbuf    NBUF          VSS           cap_cmim  w=17u   l=17u                  $ 0.43 pF, holds off the master gate kick after the clamp lets go

* NPAIR, 2 units, the buffer's pair tail, gated by EN and IQEN low
xmnpair   NPAIR         gate_pair     VCC           VCC  sg13_lv_pmos  w=100u   l=0.5u  ng=10  $ 1 mA, 21 units
xmgpn     master_gate   pair_on       gate_pair     VSS  sg13_lv_nmos  w=2u     l=0.13u
xmgpp     master_gate   pair_off      gate_pair     VCC  sg13_lv_pmos  w=2u     l=0.13u
xmgpoff   gate_pair     pair_on       VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xqnpair1  NPAIR         NPAIR         npair_e1      VSS  npn13G2  Nx=1
xqnpair2  NPAIR         NPAIR         npair_e2      VSS  npn13G2  Nx=1
xrnpair1  npair_e1      VSS           VSS  rppd  w=4u     l=1.27u              $ 100 Ohm unit
xrnpair2  npair_e2      VSS           VSS  rppd  w=4u     l=1.27u
xmnpairoff NPAIR        pair_hold     VSS           VSS  sg13_lv_nmos  w=20u    l=0.13u
xcnpair   NPAIR         VSS           cap_cmim  w=17u   l=17u                  $ 0.43 pF

* NCAS stays at VCC in every mode, so the cascodes on it hold their emitters
* below VCC even with every current off.
xrncas    VCC           NCAS          VSS  rsil  w=4u     l=4u                 $ rsil, an rppd here stalled the ss_hot operating point
xcncas    NCAS          VSS           cap_cmim  w=26u   l=26u                  $ 1 pF

* NDIVIN, 1 unit
xmndivin  NDIVIN        master_gate   VCC           VCC  sg13_lv_pmos  w=50u    l=0.5u  ng=5   $ 0.5 mA, up to 8 units
xqndivin  NDIVIN        NDIVIN        ndivin_e      VSS  npn13G2  Nx=1
xrndivin  ndivin_e      VSS           VSS  rppd  w=4u     l=1.27u
xmndivinoff NDIVIN      rail_hold     VSS           VSS  sg13_lv_nmos  w=20u    l=0.13u
xcndivin  NDIVIN        VSS           cap_cmim  w=17u   l=17u                  $ 0.43 pF

* NDIV, 2 units, gated by DIVEN
xmndiv    NDIV          gate_div      VCC           VCC  sg13_lv_pmos  w=100u   l=0.5u  ng=10  $ 1 mA, up to 40 units
xmgdn     master_gate   divider_on    gate_div      VSS  sg13_lv_nmos  w=2u     l=0.13u
xmgdp     master_gate   divider_off   gate_div      VCC  sg13_lv_pmos  w=2u     l=0.13u
xmgdoff   gate_div      divider_on    VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xqndiv1   NDIV          NDIV          ndiv_e1       VSS  npn13G2  Nx=1
xqndiv2   NDIV          NDIV          ndiv_e2       VSS  npn13G2  Nx=1
xrndiv1   ndiv_e1       VSS           VSS  rppd  w=4u     l=1.27u
xrndiv2   ndiv_e2       VSS           VSS  rppd  w=4u     l=1.27u
xmndivoff NDIV          divider_hold  VSS           VSS  sg13_lv_nmos  w=20u    l=0.13u
xcndiv    NDIV          VSS           cap_cmim  w=17u   l=17u                  $ 0.43 pF

* NIQIN, 2 units, the quadrature followers on the tank
xmniqin   NIQIN         master_gate   VCC           VCC  sg13_lv_pmos  w=100u   l=0.5u  ng=10  $ 1 mA, 12 units
xqniqin1  NIQIN         NIQIN         niqin_e1      VSS  npn13G2  Nx=1
xqniqin2  NIQIN         NIQIN         niqin_e2      VSS  npn13G2  Nx=1
xrniqin1  niqin_e1      VSS           VSS  rppd  w=4u     l=1.27u
xrniqin2  niqin_e2      VSS           VSS  rppd  w=4u     l=1.27u
xmniqinoff NIQIN        rail_hold     VSS           VSS  sg13_lv_nmos  w=20u    l=0.13u
xcniqin   NIQIN         VSS           cap_cmim  w=17u   l=17u                  $ 0.43 pF

* NIQ, 3 units, both quadrature drivers, gated by EN and IQEN
xmniq     NIQ           gate_iq       VCC           VCC  sg13_lv_pmos  w=150u   l=0.5u  ng=15  $ 1.5 mA, 44 units
xmgqn     master_gate   iq_on         gate_iq       VSS  sg13_lv_nmos  w=2u     l=0.13u
xmgqp     master_gate   iq_off        gate_iq       VCC  sg13_lv_pmos  w=2u     l=0.13u
xmgqoff   gate_iq       iq_on         VCC           VCC  sg13_lv_pmos  w=2u     l=0.13u
xqniq1    NIQ           NIQ           niq_e1        VSS  npn13G2  Nx=1
xqniq2    NIQ           NIQ           niq_e2        VSS  npn13G2  Nx=1
xqniq3    NIQ           NIQ           niq_e3        VSS  npn13G2  Nx=1
xrniq1    niq_e1        VSS           VSS  rppd  w=4u     l=1.27u
xrniq2    niq_e2        VSS           VSS  rppd  w=4u     l=1.27u
xrniq3    niq_e3        VSS           VSS  rppd  w=4u     l=1.27u
xmniqoff  NIQ           iq_hold       VSS           VSS  sg13_lv_nmos  w=20u    l=0.13u
xcniq     NIQ           VSS           cap_cmim  w=17u   l=17u                  $ 0.43 pF

.ends bias
