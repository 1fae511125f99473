* pa_stack_wells: well junctions of the power stage's deep n-wells

.subckt pa_stack_wells s2 s3 s4 w2 w3 w4 a1 a2 a3 g2 g3 g4 vss_ps

* Magic extracts these junctions only as linear capacitors of 0.12 fF/um^2 (p-well
* to deep n-well, and deep n-well to substrate), so the diodes here carry what the
* extraction lacks: the rest of the p-well junction's bottom capacitance, its sidewall,
* the deep n-well's sidewall, and the forward conduction that a bench must see.
* Areas and perimeters are those printed by layout/pa_stack.py.
*   devices 2 to 4: p-well 1073.52 um^2 and 131.48 um, deep n-well 1213.19 um^2 and 139.72 um
*   ladder diodes:  p-well 93.81 um^2 and 38.84 um, deep n-well 138.06 um^2 and 47.08 um
*
* Every junction gets an area of 1e-6 um^2 and carries its bottom capacitance in perim.
* The cards divide a series resistance of 900e-12 by the area, which at the drawn areas
* leaves about 1e-12 ohm, and ngspice then loses the junction current to rounding: the
* trim deck's supply ramp ends in "timestep too small". The stand-in keeps the zero-bias
* capacitance, and its grading and saturation current are within 10% and a factor of 2
* of the bottom junction's. With the kit's cj/cjsw of 1.022 um per um^2 for pw2dn, less
* the 0.321 um per um^2 that the extraction already holds:
*   pw2dn perim = drawn perimeter + 0.701 um per um^2 of drawn area
*   ps2dn perim = drawn perimeter (the extraction's 0.12 fF/um^2 already exceeds the
*                 kit's bottom capacitance of 0.078 fF/um^2)
* Simulated on the schematic alone (--schematic), these junctions read low.
*
* The head switch's n-well (194.4 um^2 and 55.92 um) lies between vps and the
* substrate, a supply junction that never forward-biases, so it is left out.

* device 2
xpw2 s2 w2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=884
xdn2 vss_ps w2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=140

* device 3
xpw3 s3 w3 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=884
xdn3 vss_ps w3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=140

* device 4
xpw4 s4 w4 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=884
xdn4 vss_ps w4 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=140

* ladder diodes
xpwd2 a1 g2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=105
xdnd2 vss_ps g2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=47
xpwd3 a2 g3 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=105
xdnd3 vss_ps g3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=47
xpwd4 a3 g4 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=105
xdnd4 vss_ps g4 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=47

.ends pa_stack_wells
