* as=ad=ps=pd left at 0 on every kit MOS so the kit computes junction areas

.subckt trimdac vdd vss t0 t1 t2 t3 t4 iref outa outb

* COMPLEMENTS
XMIP0 tb0 t0 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMIN0 tb0 t0 vss vss sg13_hv_nmos w=1u l=0.5u
XMIP1 tb1 t1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMIN1 tb1 t1 vss vss sg13_hv_nmos w=1u l=0.5u
XMIP2 tb2 t2 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMIN2 tb2 t2 vss vss sg13_hv_nmos w=1u l=0.5u
XMIP3 tb3 t3 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMIN3 tb3 t3 vss vss sg13_hv_nmos w=1u l=0.5u
XMIP4 tb4 t4 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMIN4 tb4 t4 vss vss sg13_hv_nmos w=1u l=0.5u

* UNIT REFERENCE
XMR iref iref vdd vdd sg13_hv_pmos w=1u l=10u m=14 ; 0.09 uA/um at L 10 um, gm/ID 7.3

* UNIT SOURCES
XMU0 s0 iref vdd vdd sg13_hv_pmos w=1u l=10u m=1
XMU1 s1 iref vdd vdd sg13_hv_pmos w=1u l=10u m=2
XMU2 s2 iref vdd vdd sg13_hv_pmos w=1u l=10u m=4
XMU3 s3 iref vdd vdd sg13_hv_pmos w=1u l=10u m=8
XMU4 s4 iref vdd vdd sg13_hv_pmos w=1u l=10u m=16

* STEERING
* A high bit steers its units to outa.
XMA0 outa tb0 s0 vdd sg13_hv_pmos w=1u l=0.5u m=1
XMB0 outb t0 s0 vdd sg13_hv_pmos w=1u l=0.5u m=1
XMA1 outa tb1 s1 vdd sg13_hv_pmos w=1u l=0.5u m=2
XMB1 outb t1 s1 vdd sg13_hv_pmos w=1u l=0.5u m=2
XMA2 outa tb2 s2 vdd sg13_hv_pmos w=1u l=0.5u m=4
XMB2 outb t2 s2 vdd sg13_hv_pmos w=1u l=0.5u m=4
XMA3 outa tb3 s3 vdd sg13_hv_pmos w=1u l=0.5u m=8
XMB3 outb t3 s3 vdd sg13_hv_pmos w=1u l=0.5u m=8
XMA4 outa tb4 s4 vdd sg13_hv_pmos w=1u l=0.5u m=16
XMB4 outb t4 s4 vdd sg13_hv_pmos w=1u l=0.5u m=16

.ends trimdac
