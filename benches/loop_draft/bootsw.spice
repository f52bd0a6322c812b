* draft bootstrapped sampling switch, one side
* ----------------------------------------------------------------------
* bootsw.spice  draft bootstrapped sampling switch
* ----------------------------------------------------------------------

.subckt draft_bootsw VDD VSS CLKS VIN VOUT

* clock inverter
Xinvn    CLKB  CLKS  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
Xinvp    CLKB  CLKS  VDD   VDD   sg13_lv_pmos  w=1.00u  l=0.13u  ng=1

* main switch
Xmain    VOUT  GATE  VIN   VSS   sg13_lv_nmos  w=2.00u  l=0.13u  ng=1

* boot capacitor precharge in hold
* The n-well of Xcharge and Xtop is tied to TOP, which rises to VDD plus
* VIN in track, so their drain junctions never forward bias.
Xcharge  TOP   GATE  VDD   TOP   sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
Xbottom  BOT   CLKB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1

* boot capacitor onto the gate in track
Xtop     GATE  PULL  TOP   TOP   sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
Xinput   BOT   GATE  VIN   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
Xstart   PULL  CLKS  BOT   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1

* Xlift holds PULL at VDD in hold. A floating PULL is pulled below VSS
* by the falling TOP at the hold edge and keeps Xtop on for nanoseconds.
Xlift    PULL  CLKS  VDD   VDD   sg13_lv_pmos  w=0.50u  l=0.13u  ng=1

* gate discharge in hold
* Xguard keeps the boosted gate off the drain of Xoff, whose gate-drain
* would otherwise see VDD plus VIN.
Xguard   GATE  VDD   MID   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
Xoff     MID   CLKB  VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1

* boot capacitor, 8 units
Xboot1   TOP   BOT   cap_cmim  w=2.40u  l=2.40u
Xboot2   TOP   BOT   cap_cmim  w=2.40u  l=2.40u
Xboot3   TOP   BOT   cap_cmim  w=2.40u  l=2.40u
Xboot4   TOP   BOT   cap_cmim  w=2.40u  l=2.40u
Xboot5   TOP   BOT   cap_cmim  w=2.40u  l=2.40u
Xboot6   TOP   BOT   cap_cmim  w=2.40u  l=2.40u
Xboot7   TOP   BOT   cap_cmim  w=2.40u  l=2.40u
Xboot8   TOP   BOT   cap_cmim  w=2.40u  l=2.40u

.ends draft_bootsw
