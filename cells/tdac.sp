.subckt tdac vdd vss icomp therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 prop_s prop_l ictrl

* INPUT DIODE AND ALWAYS-ON MIRROR
Nd1 icomp icomp nd vss nmos_rvt l=20n nfin=1 m=36 delvtrand={agauss(0,vtmis/sqrt(36),1)} ; input diode, 36 cells: about 0.3 V at icomp; sets ictrl/icomp with the mirror below
Nd2 nd icomp vss vss nmos_rvt l=20n nfin=1 m=36 delvtrand={agauss(0,vtmis/sqrt(36),1)} ; lower gate of the stack
Na1 ictrl icomp na vss nmos_rvt l=20n nfin=1 m=522 delvtrand={agauss(0,vtmis/sqrt(522),1)} ; always-on mirror: 600 cells less the 78 that rcdac gives at its mid-code 128
Na2 na icomp vss vss nmos_rvt l=20n nfin=1 m=522 delvtrand={agauss(0,vtmis/sqrt(522),1)} ; lower gate of the stack

* UNIT LINE
* The switched gates draw their charge from this line only. Its diode carries several times
* the current of all units together, so a unit that turns on moves neither the always-on
* current nor its own step for long.
Nc1 pc icomp nc vss nmos_rvt l=20n nfin=1 m=75 delvtrand={agauss(0,vtmis/sqrt(75),1)} ; copy of icomp for the unit line
Nc2 nc icomp vss vss nmos_rvt l=20n nfin=1 m=75 delvtrand={agauss(0,vtmis/sqrt(75),1)} ; lower gate of the stack
Np1 pc pc pp vdd pmos_rvt l=20n nfin=1 m=96 delvtrand={agauss(0,vtmis/sqrt(96),1)} ; PMOS diode of the copy
Np2 pp pc vdd vdd pmos_rvt l=20n nfin=1 m=96 delvtrand={agauss(0,vtmis/sqrt(96),1)} ; lower gate of the stack
Np3 ul pc pq vdd pmos_rvt l=20n nfin=1 m=96 delvtrand={agauss(0,vtmis/sqrt(96),1)} ; 1:1 mirror into the unit-line diode
Np4 pq pc vdd vdd pmos_rvt l=20n nfin=1 m=96 delvtrand={agauss(0,vtmis/sqrt(96),1)} ; lower gate of the stack
Nu1 ul ul nu vss nmos_rvt l=20n nfin=1 m=408 delvtrand={agauss(0,vtmis/sqrt(408),1)} ; unit-line diode, 408 cells: low impedance against the switching charge
Nu2 nu ul vss vss nmos_rvt l=20n nfin=1 m=408 delvtrand={agauss(0,vtmis/sqrt(408),1)} ; lower gate of the stack

* UNIT SWITCHES
* Every switch breaks before it makes. The pull-down gate (f) is a NOR of the code and the
* pass gate (n). The pass gate takes the code only while the pull-down gate is low and is
* cleared by the inverted code (b), so the pass device and the pull-down are never on
* together and the unit line is never shorted to vss.

* UNIT 0
Nt0ia t0b therm0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt0ib t0b therm0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt0ra t0x therm0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt0rb t0f t0n t0x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt0rc t0f therm0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt0rd t0f t0n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt0na t0n t0f therm0 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt0nb t0n t0b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt0p ul t0n t0g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt0q t0g t0f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt0a ictrl t0g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt0b nu t0g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 1
Nt1ia t1b therm1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt1ib t1b therm1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt1ra t1x therm1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt1rb t1f t1n t1x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt1rc t1f therm1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt1rd t1f t1n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt1na t1n t1f therm1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt1nb t1n t1b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt1p ul t1n t1g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt1q t1g t1f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt1a ictrl t1g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt1b nu t1g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 2
Nt2ia t2b therm2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt2ib t2b therm2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt2ra t2x therm2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt2rb t2f t2n t2x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt2rc t2f therm2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt2rd t2f t2n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt2na t2n t2f therm2 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt2nb t2n t2b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt2p ul t2n t2g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt2q t2g t2f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt2a ictrl t2g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt2b nu t2g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 3
Nt3ia t3b therm3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt3ib t3b therm3 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt3ra t3x therm3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt3rb t3f t3n t3x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt3rc t3f therm3 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt3rd t3f t3n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt3na t3n t3f therm3 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt3nb t3n t3b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt3p ul t3n t3g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt3q t3g t3f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt3a ictrl t3g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt3b nu t3g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 4
Nt4ia t4b therm4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt4ib t4b therm4 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt4ra t4x therm4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt4rb t4f t4n t4x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt4rc t4f therm4 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt4rd t4f t4n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt4na t4n t4f therm4 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt4nb t4n t4b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt4p ul t4n t4g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt4q t4g t4f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt4a ictrl t4g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt4b nu t4g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 5
Nt5ia t5b therm5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt5ib t5b therm5 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt5ra t5x therm5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt5rb t5f t5n t5x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt5rc t5f therm5 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt5rd t5f t5n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt5na t5n t5f therm5 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt5nb t5n t5b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt5p ul t5n t5g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt5q t5g t5f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt5a ictrl t5g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt5b nu t5g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 6
Nt6ia t6b therm6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt6ib t6b therm6 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt6ra t6x therm6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt6rb t6f t6n t6x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt6rc t6f therm6 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt6rd t6f t6n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt6na t6n t6f therm6 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt6nb t6n t6b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt6p ul t6n t6g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt6q t6g t6f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt6a ictrl t6g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt6b nu t6g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 7
Nt7ia t7b therm7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt7ib t7b therm7 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt7ra t7x therm7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt7rb t7f t7n t7x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt7rc t7f therm7 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt7rd t7f t7n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt7na t7n t7f therm7 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt7nb t7n t7b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt7p ul t7n t7g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt7q t7g t7f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt7a ictrl t7g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt7b nu t7g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 8
Nt8ia t8b therm8 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt8ib t8b therm8 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt8ra t8x therm8 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt8rb t8f t8n t8x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt8rc t8f therm8 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt8rd t8f t8n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt8na t8n t8f therm8 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt8nb t8n t8b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt8p ul t8n t8g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt8q t8g t8f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt8a ictrl t8g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt8b nu t8g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 9
Nt9ia t9b therm9 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt9ib t9b therm9 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt9ra t9x therm9 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt9rb t9f t9n t9x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt9rc t9f therm9 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt9rd t9f t9n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt9na t9n t9f therm9 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt9nb t9n t9b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt9p ul t9n t9g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt9q t9g t9f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt9a ictrl t9g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt9b nu t9g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 10
Nt10ia t10b therm10 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt10ib t10b therm10 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt10ra t10x therm10 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt10rb t10f t10n t10x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt10rc t10f therm10 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt10rd t10f t10n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt10na t10n t10f therm10 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt10nb t10n t10b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt10p ul t10n t10g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt10q t10g t10f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt10a ictrl t10g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt10b nu t10g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 11
Nt11ia t11b therm11 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt11ib t11b therm11 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt11ra t11x therm11 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt11rb t11f t11n t11x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt11rc t11f therm11 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt11rd t11f t11n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt11na t11n t11f therm11 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt11nb t11n t11b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt11p ul t11n t11g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt11q t11g t11f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt11a ictrl t11g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt11b nu t11g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 12
Nt12ia t12b therm12 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt12ib t12b therm12 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt12ra t12x therm12 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt12rb t12f t12n t12x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt12rc t12f therm12 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt12rd t12f t12n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt12na t12n t12f therm12 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt12nb t12n t12b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt12p ul t12n t12g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt12q t12g t12f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt12a ictrl t12g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt12b nu t12g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 13
Nt13ia t13b therm13 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt13ib t13b therm13 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt13ra t13x therm13 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt13rb t13f t13n t13x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt13rc t13f therm13 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt13rd t13f t13n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt13na t13n t13f therm13 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt13nb t13n t13b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt13p ul t13n t13g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt13q t13g t13f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt13a ictrl t13g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt13b nu t13g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* UNIT 14
Nt14ia t14b therm14 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nt14ib t14b therm14 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nt14ra t14x therm14 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nt14rb t14f t14n t14x vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nt14rc t14f therm14 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nt14rd t14f t14n vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nt14na t14n t14f therm14 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nt14nb t14n t14b vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nt14p ul t14n t14g vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nt14q t14g t14f vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Nt14a ictrl t14g nu vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; 3 cells
Nt14b nu t14g vss vss nmos_rvt l=20n nfin=1 m=3 delvtrand={agauss(0,vtmis/sqrt(3),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* PROP_L, 2 CELLS
Nplia plb prop_l vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Nplib plb prop_l vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Nplra plx prop_l vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Nplrb plf pln plx vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Nplrc plf prop_l vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Nplrd plf pln vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Nplna pln plf prop_l vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Nplnb pln plb vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Nplp ul pln plg vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Nplq plg plf vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Npla ictrl plg nu vss nmos_rvt l=20n nfin=1 m=2 delvtrand={agauss(0,vtmis/sqrt(2),1)} ; 2 cells
Nplb nu plg vss vss nmos_rvt l=20n nfin=1 m=2 delvtrand={agauss(0,vtmis/sqrt(2),1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* PROP_S, 1 CELL
Npsia psb prop_s vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin: drives one 1-fin gate
Npsib psb prop_s vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; code inverter, 1 fin
Npsra psx prop_s vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-up, 1 fin: its load is the 1-fin pull-down gate and the pass-gate PMOS
Npsrb psf psn psx vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; second of the NOR's series pair, same size
Npsrc psf prop_s vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the code, 1 fin: turns the pull-down off first on a rise
Npsrd psf psn vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; NOR pull-down on the pass gate, 1 fin: holds the pull-down off while the pass gate is high
Npsna psn psf prop_s vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; passes the code to the pass gate once the pull-down gate is low; 1 fin charges one 1-fin gate
Npsnb psn psb vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pulls the pass gate to vss from the inverted code, 1 fin: the PMOS above stops near its threshold, which left units on at ss_cold
Npsp ul psn psg vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pass: mirror gate to the unit line
Npsq psg psf vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; pull-down: mirror gate to vss
Npsa ictrl psg nu vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; 1 cell
Npsb nu psg vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,vtmis,1)} ; lower gate; its middle node is the unit-line diode's, so it never floats

* WIRE LOAD
Cnd nd vss {cwire*cscale}
Cna na vss {cwire*cscale}
Cpc pc vss {cwire*cscale}
Cnc nc vss {cwire*cscale}
Cpp pp vss {cwire*cscale}
Cpq pq vss {cwire*cscale}
Cul ul vss {cwire*cscale}
Cnu nu vss {cwire*cscale}
Ct0b t0b vss {cwire*cscale}
Ct0x t0x vss {cwire*cscale}
Ct0f t0f vss {cwire*cscale}
Ct0n t0n vss {cwire*cscale}
Ct0g t0g vss {cwire*cscale}
Ct1b t1b vss {cwire*cscale}
Ct1x t1x vss {cwire*cscale}
Ct1f t1f vss {cwire*cscale}
Ct1n t1n vss {cwire*cscale}
Ct1g t1g vss {cwire*cscale}
Ct2b t2b vss {cwire*cscale}
Ct2x t2x vss {cwire*cscale}
Ct2f t2f vss {cwire*cscale}
Ct2n t2n vss {cwire*cscale}
Ct2g t2g vss {cwire*cscale}
Ct3b t3b vss {cwire*cscale}
Ct3x t3x vss {cwire*cscale}
Ct3f t3f vss {cwire*cscale}
Ct3n t3n vss {cwire*cscale}
Ct3g t3g vss {cwire*cscale}
Ct4b t4b vss {cwire*cscale}
Ct4x t4x vss {cwire*cscale}
Ct4f t4f vss {cwire*cscale}
Ct4n t4n vss {cwire*cscale}
Ct4g t4g vss {cwire*cscale}
Ct5b t5b vss {cwire*cscale}
Ct5x t5x vss {cwire*cscale}
Ct5f t5f vss {cwire*cscale}
Ct5n t5n vss {cwire*cscale}
Ct5g t5g vss {cwire*cscale}
Ct6b t6b vss {cwire*cscale}
Ct6x t6x vss {cwire*cscale}
Ct6f t6f vss {cwire*cscale}
Ct6n t6n vss {cwire*cscale}
Ct6g t6g vss {cwire*cscale}
Ct7b t7b vss {cwire*cscale}
Ct7x t7x vss {cwire*cscale}
Ct7f t7f vss {cwire*cscale}
Ct7n t7n vss {cwire*cscale}
Ct7g t7g vss {cwire*cscale}
Ct8b t8b vss {cwire*cscale}
Ct8x t8x vss {cwire*cscale}
Ct8f t8f vss {cwire*cscale}
Ct8n t8n vss {cwire*cscale}
Ct8g t8g vss {cwire*cscale}
Ct9b t9b vss {cwire*cscale}
Ct9x t9x vss {cwire*cscale}
Ct9f t9f vss {cwire*cscale}
Ct9n t9n vss {cwire*cscale}
Ct9g t9g vss {cwire*cscale}
Ct10b t10b vss {cwire*cscale}
Ct10x t10x vss {cwire*cscale}
Ct10f t10f vss {cwire*cscale}
Ct10n t10n vss {cwire*cscale}
Ct10g t10g vss {cwire*cscale}
Ct11b t11b vss {cwire*cscale}
Ct11x t11x vss {cwire*cscale}
Ct11f t11f vss {cwire*cscale}
Ct11n t11n vss {cwire*cscale}
Ct11g t11g vss {cwire*cscale}
Ct12b t12b vss {cwire*cscale}
Ct12x t12x vss {cwire*cscale}
Ct12f t12f vss {cwire*cscale}
Ct12n t12n vss {cwire*cscale}
Ct12g t12g vss {cwire*cscale}
Ct13b t13b vss {cwire*cscale}
Ct13x t13x vss {cwire*cscale}
Ct13f t13f vss {cwire*cscale}
Ct13n t13n vss {cwire*cscale}
Ct13g t13g vss {cwire*cscale}
Ct14b t14b vss {cwire*cscale}
Ct14x t14x vss {cwire*cscale}
Ct14f t14f vss {cwire*cscale}
Ct14n t14n vss {cwire*cscale}
Ct14g t14g vss {cwire*cscale}
Cplb plb vss {cwire*cscale}
Cplx plx vss {cwire*cscale}
Cplf plf vss {cwire*cscale}
Cpln pln vss {cwire*cscale}
Cplg plg vss {cwire*cscale}
Cpsb psb vss {cwire*cscale}
Cpsx psx vss {cwire*cscale}
Cpsf psf vss {cwire*cscale}
Cpsn psn vss {cwire*cscale}
Cpsg psg vss {cwire*cscale}
.ends tdac
