* ratiophase divide-by-8 chain

* Stage 3: four latches in one ring, clocked by I, Q, inverted I and inverted Q
.subckt ring VDD VSS IP IN QP QN IBIAS P0 P180 P45 P225 P90 P270 P135 P315

* clock-pair bias diode
* The IBIAS node is the gate bias VB of every clock pair in the chain, so the
* divider above shares this diode.
* Sixteen 2 um units at 320 uA, each the unit that every 6 um clock device mirrors.
* When the clock starts, the 40 coupling capacitors recharge to the running common
* mode of their clock nodes through the gate-bias resistors, and the latch current
* that VB sets moves that common mode again, so VB is kicked by about 7 uA of branch
* current that decays over about 14 ns. The divider's delay moves by about 2.7 ps per
* mV of VB. One unit at 20 uA was still 1.8 mV off at 58 ns (divider alone, tt), four
* units 0.3 mV at 37 ns, and sixteen units are within 0.1 mV by 30 ns at ss_hot.
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=16
* 600 fF: holds VB against clock feedthrough in the gate-bias resistors
XCB IBIAS VSS cap_cmim w=20e-6 l=20e-6 m=1

* latch ring, inverted from B2 back to A1
* Two latches in parallel at each place, 0.24 mA at rest and about 0.38 mA under the
* stage-2 clock. They are separate instances, not m=2, so each draws its own mismatch.
XA1 VDD VSS P315 P135 IP IN P0 P180 IBIAS cml_latch
XA1B VDD VSS P315 P135 IP IN P0 P180 IBIAS cml_latch
XB1 VDD VSS P0 P180 QP QN P45 P225 IBIAS cml_latch
XB1B VDD VSS P0 P180 QP QN P45 P225 IBIAS cml_latch
XA2 VDD VSS P45 P225 IN IP P90 P270 IBIAS cml_latch
XA2B VDD VSS P45 P225 IN IP P90 P270 IBIAS cml_latch
XB2 VDD VSS P90 P270 QN QP P135 P315 IBIAS cml_latch
XB2B VDD VSS P90 P270 QN QP P135 P315 IBIAS cml_latch
.ends ring

* Stage 1 at 3.472 GHz, stage 2 at 1.736 GHz, then the ring at 868 MHz
.subckt divider VDD VSS CKP CKN IBIAS P0 P180 P45 P225 P90 P270 P135 P315

* stage 1, m=4: 0.6 mA a latch
XS1M VDD VSS S1SB S1S CKP CKN S1M S1MB IBIAS cml_latch m=4
XS1S VDD VSS S1M S1MB CKN CKP S1S S1SB IBIAS cml_latch m=4

* stage 2, m=2: about 0.32 mA a latch, under its 0.4 mA budget
* The slave output Q lags the master output I by 90 degrees.
XS2M VDD VSS S2QB S2Q S1M S1MB S2IP S2IN IBIAS cml_latch m=2
XS2S VDD VSS S2IP S2IN S1MB S1M S2Q S2QB IBIAS cml_latch m=2

* stage 3
XRING VDD VSS S2IP S2IN S2Q S2QB IBIAS P0 P180 P45 P225 P90 P270 P135 P315 ring

* estimated wire load
CW1P S1M VSS 5f
CW1N S1MB VSS 5f
CW2IP S2IP VSS 10f
CW2IN S2IN VSS 10f
CW2QP S2Q VSS 10f
CW2QN S2QB VSS 10f
.ends divider
