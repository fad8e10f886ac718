* ------------------------------------------------------------------------------
* tank_wire.sp   Estimated series L and R of one tank wire
* ------------------------------------------------------------------------------

* Estimate for a wide top-metal run: 0.5 pH/um and 5 mOhm/um.
.subckt tank_wire A B
.param len    = 15
.param lrate  = 0.5p
.param rrate  = 5m

LW    A       MID     'len*lrate'
RW    MID     B       'len*rrate'
.ends tank_wire
