* ==============================================================================
* gratwin.spice  Fourth field_loss attempt: top level with SEL into the POR
* ==============================================================================

.subckt gratwin LA LB VRECT VOUT VREF RANGE RST_N VSS

* rectifier
xdoubler  LA LB rect SEL SEL_B VSS doubler
xrange    RANGE RST_N VOUT VRECT SEL SEL_B VSS range_shift

* The efficiency measure reads the doubler's output current here.
vrect_meter rect VRECT 0

* rectified node
xstorage  VRECT VSS storage
xlimiter  VRECT VREF LA LB VSS limiter

* reset, regulator and bias
xpor      VRECT VREF VOUT IBP DROP SEL RST_N VSS por
xldo      VRECT VREF IBA VOUT DROP VSS ldo
xvout_cap VOUT VSS vout_cap
xbias     VRECT VREF IBP IBA VSS bias

* wire loads, estimated
cw_la    LA    VSS 1p
cw_lb    LB    VSS 1p
cw_vout  VOUT  VSS 0.2p
cw_rst   RST_N VSS 20f
cw_range RANGE VSS 20f

.ends gratwin
