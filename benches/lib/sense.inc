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
