* meltcalc deck: the breakdown B-source alone, {{level}}: current vs V(g,d)
* The current leaving g through the source enters d and returns through Vd: i(Vd) = I.
Vg g 0 0
Vd d 0 0
{{bsource}}
.dc Vg {{vmin}} {{vmax}} {{vstep}}
{{measures}}
.end
