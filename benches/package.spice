* package: what the macro sees outside it on every whole-macro bench (the specification's load).
* Each output: 200 fF pad to ground, then a 1 nH bond wire with 1.257 ohm in series (Q = 20 at
* 4 GHz: R = 2 pi 4 GHz 1 nH / 20), to the antenna, modelled as 100 ohm differential.
* The supply: VDD and VSS pins each through a 1 nH bond with the same Q; the macro holds its own
* decoupling. VSUP is the external supply node, ANTP/ANTN the antenna terminals.
.subckt package OUTP OUTN VDDM VSSM VSUP ANTP ANTN
cpadp OUTP 0 200f
cpadn OUTN 0 200f
lbp OUTP bp 1n
rbp bp ANTP 1.257
lbn OUTN bn 1n
rbn bn ANTN 1.257
rant ANTP ANTN 100
lvdd VSUP sv 1n
rvdd sv VDDM 1.257
lvss 0 sg 1n
rvss sg VSSM 1.257
.ends package
