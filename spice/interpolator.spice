* interpolator: unit array, output loads, unit bias and steering drivers

* ngspice looks up the subcircuits of both branches of the array's .if below, so
* the grouped array is always read
.include build/sim/pi_array_groups.spice

.subckt interpolator VDD VSS AP AN BP BN S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 IBIAS OUTP OUTN

* unit array
* A deck sets grouped_array to 1 to take each steering group as one unit, which
* serves only decks without mismatch, and to 0 for the drawn array's extraction.
.if (grouped_array == 1)
xarray VSS VBN AP AN BP BN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 VHOLD pi_array_groups
.else
xarray VSS VBN AP AN BP BN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 VHOLD pi_array
.endif

* idle source hold level
* Eight tail copies on an rsil load 2.3 times an output's keep VHOLD a little above the
* outputs' common mode at every corner. Floating, the idle sources sank below the outputs at
* 125 C on fast devices, and held at VDD they pushed current into them, so in both cases the
* idle rail steered a current into the outputs. The cap keeps VHOLD stiff while the holds switch.
xrhold VDD VHOLD VSS rsil w=2e-6 l=228e-6 m=1 b=0
xmhold VHOLD VBN VSS VSS sg13_lv_nmos w=22u l=1.2u ng=1 m=8
xchold VHOLD VSS cap_cmim w=20e-6 l=20e-6 m=1

* output loads, 350 ohm
xrlp VDD OUTP VSS rsil w=2e-6 l=98.7e-6 m=1 b=0
xrln VDD OUTN VSS rsil w=2e-6 l=98.7e-6 m=1 b=0

* unit bias
* The 64 tail gates are about 22 pF. On one 20 uA diode that node settled with a time
* constant near 37 ns. When the rails start, the tail drains fall by about 0.1 V, which
* through the tails' gate-drain overlap (about 0.6 pF in all, by estimate) predicts a
* 3 mV kick, and the top bench showed 7 mV at tt, which drifted the output phase for
* over 100 ns. The bias cell's 20 uA is copied eight times by a local mirror into a
* diode of eight units, which gives the node eight times the conductance for the same
* kick: about 5 ns at tt by estimate, and within 0.1 mV by 16 ns at ss_hot in the top
* bench. The long input pair
* keeps the copy within 1% at tt, where the diode unit width was set in simulation
* (20 uA a unit gives 25 uA per tail with the tail drains about 0.1 V above the diode).
xdin IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
xdcopy VBP IBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
xpdiode VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
xpcopy VBN VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=8
xdiode VBN VBN VSS VSS sg13_lv_nmos w=20u l=1.2u ng=1 m=8

* steering drivers
xdrive0 VDD VSS S0 D0 DB0 steer_driver
xdrive1 VDD VSS S1 D1 DB1 steer_driver
xdrive2 VDD VSS S2 D2 DB2 steer_driver
xdrive3 VDD VSS S3 D3 DB3 steer_driver
xdrive4 VDD VSS S4 D4 DB4 steer_driver
xdrive5 VDD VSS S5 D5 DB5 steer_driver
xdrive6 VDD VSS S6 D6 DB6 steer_driver
xdrive7 VDD VSS S7 D7 DB7 steer_driver
xdrive8 VDD VSS S8 D8 DB8 steer_driver
xdrive9 VDD VSS S9 D9 DB9 steer_driver
xdrive10 VDD VSS S10 D10 DB10 steer_driver
.ends
