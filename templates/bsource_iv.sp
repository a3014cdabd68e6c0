* meltcalc deck: a breakdown B-source line swept over V(g,d): {{element}}
* The line is copied as it stands from a generated cell deck; its two nodes are driven here,
* the gate node {{g}} swept and the other node {{d}} held at 0 V. The current leaving {{g}}
* through the source enters {{d}} and returns through Vd: i(Vd) = I.
Vg {{g}} 0 0
Vd {{d}} 0 0
{{bsource}}
.dc Vg {{vmin}} {{vmax}} {{vstep}}
{{measures}}
.end
