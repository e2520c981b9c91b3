.subckt bias vdd vss ib1 ib2 vcmi vcmo

* BETA MULTIPLIER
xm1 n1 n1 vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two 1u fingers, moderate inversion
xm2 n2 n1 nr vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ four times xm1
xm3 n1 n2 vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ long L against supply pull
xm4 n2 n2 vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xr1 nr vss vss rppd w=0.5u l=92u b=0 $ sets 2 uA per branch at tt

* START-UP
xm5 x vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, about 0.2 uA
xm6 x n1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 n2 x n1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off once n1 is up

* OUTPUT SINKS
xm8 ib1 n1 vss vss sg13_lv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ five times xm1, 10 uA
xm9 ib2 n1 vss vss sg13_lv_nmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ 2.5 times xm1, 5 uA

* COMMON-MODE DIVIDER
xr2 vdd t1 vss rppd w=0.5u l=116u b=0
xr3 t1 t2 vss rppd w=0.5u l=116u b=0
xr4 t2 t3 vss rppd w=0.5u l=116u b=0
xr5 t3 t4 vss rppd w=0.5u l=116u b=0
xr6 t4 vcmo vss rppd w=0.5u l=116u b=0
xr7 vcmo t5 vss rppd w=0.5u l=116u b=0
xr8 t5 t6 vss rppd w=0.5u l=116u b=0
xr9 t6 vcmi vss rppd w=0.5u l=116u b=0
xr10 vcmi t7 vss rppd w=0.5u l=116u b=0
xr11 t7 vss vss rppd w=0.5u l=116u b=0
xc1 vcmo vss cap_cmim w=36u l=36u
xc2 vcmi vss cap_cmim w=36u l=36u

.ends bias
