* pi_array: 64 interpolator units in 11 steering groups

.subckt pi_array VSS VBN AP AN BP BN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 VHOLD

* binary groups
xu0 VSS VBN D0 DB0 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu1 VSS VBN D1 DB1 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu2 VSS VBN D1 DB1 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu3 VSS VBN D2 DB2 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu4 VSS VBN D2 DB2 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu5 VSS VBN D2 DB2 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu6 VSS VBN D2 DB2 AP AN BP BN OUTP OUTN VHOLD pi_unit

* thermometer groups
xu7 VSS VBN D3 DB3 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu8 VSS VBN D3 DB3 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu9 VSS VBN D3 DB3 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu10 VSS VBN D3 DB3 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu11 VSS VBN D3 DB3 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu12 VSS VBN D3 DB3 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu13 VSS VBN D3 DB3 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu14 VSS VBN D3 DB3 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu15 VSS VBN D4 DB4 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu16 VSS VBN D4 DB4 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu17 VSS VBN D4 DB4 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu18 VSS VBN D4 DB4 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu19 VSS VBN D4 DB4 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu20 VSS VBN D4 DB4 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu21 VSS VBN D4 DB4 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu22 VSS VBN D4 DB4 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu23 VSS VBN D5 DB5 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu24 VSS VBN D5 DB5 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu25 VSS VBN D5 DB5 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu26 VSS VBN D5 DB5 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu27 VSS VBN D5 DB5 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu28 VSS VBN D5 DB5 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu29 VSS VBN D5 DB5 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu30 VSS VBN D5 DB5 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu31 VSS VBN D6 DB6 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu32 VSS VBN D6 DB6 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu33 VSS VBN D6 DB6 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu34 VSS VBN D6 DB6 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu35 VSS VBN D6 DB6 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu36 VSS VBN D6 DB6 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu37 VSS VBN D6 DB6 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu38 VSS VBN D6 DB6 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu39 VSS VBN D7 DB7 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu40 VSS VBN D7 DB7 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu41 VSS VBN D7 DB7 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu42 VSS VBN D7 DB7 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu43 VSS VBN D7 DB7 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu44 VSS VBN D7 DB7 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu45 VSS VBN D7 DB7 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu46 VSS VBN D7 DB7 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu47 VSS VBN D8 DB8 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu48 VSS VBN D8 DB8 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu49 VSS VBN D8 DB8 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu50 VSS VBN D8 DB8 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu51 VSS VBN D8 DB8 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu52 VSS VBN D8 DB8 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu53 VSS VBN D8 DB8 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu54 VSS VBN D8 DB8 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu55 VSS VBN D9 DB9 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu56 VSS VBN D9 DB9 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu57 VSS VBN D9 DB9 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu58 VSS VBN D9 DB9 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu59 VSS VBN D9 DB9 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu60 VSS VBN D9 DB9 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu61 VSS VBN D9 DB9 AP AN BP BN OUTP OUTN VHOLD pi_unit
xu62 VSS VBN D9 DB9 AP AN BP BN OUTP OUTN VHOLD pi_unit

* extra unit
xu63 VSS VBN D10 DB10 AP AN BP BN OUTP OUTN VHOLD pi_unit
.ends
