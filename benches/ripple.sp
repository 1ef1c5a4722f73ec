agamo ripple: mid-scale servo search under a square ripple on vdda, body of the decks that benches/ripple.py writes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include converter_core.sp
.include servo_dac.sp

vpd pd_source 0 0

* vdda is written by ripple.py: the corner's vdd for the reference search, and for the rippled
* searches a 10 MHz square of 1 ns edges whose rising edges lie each search's lead before every
* fourth rising edge at the clk pin, with the buffer delay taken from the reference run

.option klu
