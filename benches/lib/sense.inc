* SENSE MIRROR
* Regulator sense path seen by IN: a 1:1 hv NMOS mirror that sinks from its drain.
* Long devices keep its output resistance high at the 0.2 V drain level.
.subckt sense_mirror drain ref vss
xref ref ref vss vss sg13_hv_nmos w=20u l=4u
xout drain ref vss vss sg13_hv_nmos w=20u l=4u
.ends sense_mirror

* STATIC PINS
* A 1.2 V or VDD level through 1 kOhm, as a pad driver would present it.
.subckt static_pin pin level
rsource level pin 1k
.ends static_pin

* BIAS REFERENCE
* The PMIC hands its 10 uA out of a cascoded PMOS mirror on its own supply, so IBIAS
* stops short of that supply when nothing sinks it, where an ideal source would drive the
* pin to any voltage. Decks place it after the channel, because instance order sets each
* device's mismatch draw and the channel's samples stay as recorded.
.subckt bias_reference out supply current=10u
xmirror_in gate gate supply supply sg13_hv_pmos w=40u l=4u  ; 1600 um2 pair, 0.3 % current sigma
xcascode_in program program gate supply sg13_hv_pmos w=40u l=1u
iprogram program 0 {current}
xmirror_out drain gate supply supply sg13_hv_pmos w=40u l=4u
xcascode_out out program drain supply sg13_hv_pmos w=40u l=1u  ; holds the mirror's VDS equal to the diode's
.ends bias_reference
