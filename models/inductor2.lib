* Lumped estimate of an octagonal TopMetal2 spiral. No field solver was used, so Q and capacitance are assumptions.

.subckt inductor2 la lb sub w=5u s=2.1u d=50u nr_r=1 cpar=1 lead=0

* KIT STACK
* Thickness and height come from the SG13G2 Process Specification (Rev. 1.2), section 2.17.
* The height is STI 0.4, Metal1 to Activ 0.64, Metal1 0.42, four Metal2 to Metal5 steps of 0.54 + 0.49,
* TopMetal1 to Metal5 0.85, TopMetal1 2.0 and TopMetal2 to TopMetal1 2.8 um.
.param tm2_thickness = 3.0u
.param tm2_height = 11.23u
.param oxide_permittivity = 4.1 $ SiO2 value of the kit's typical ITF stack

* CONSTANTS
.param mu0 = 1.25663706e-6
.param eps0 = 8.85418782e-12
.param omega = 6.28318531e10 $ 2 pi 10 GHz
.param q_stated = 10 $ at 10 GHz and 27 C

* SIZE CHECK
* A size out of range turns the element values into inf or nan, which ngspice refuses, so a garbled instance stops the run.
.param valid = {(w > 0) * (s > 0) * (d > 0) * (nr_r >= 1) * (floor(nr_r) == nr_r) * (lead >= 0) * (cpar >= 0)}
.param refuse = {valid ? 1 : 1/0}

* OCTAGON
.param d_out = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param d_avg = {(d_out + d)/2}
.param fill = {(d_out - d)/(d_out + d)}
.param centre_length = {8*0.41421356*nr_r*d_avg} $ all turns, 8 tan(pi/8) n d_avg

* INDUCTANCE
* Current-sheet expression of "Simple accurate expressions for planar spiral inductances", octagon row of Table 2 (c3 is 0).
.param l_coil = {mu0*nr_r*nr_r*d_avg*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)*refuse}

* Straight-bar partial self-inductance. The leads are taken as one bar of their total length, with no coupling to the coil
* or to each other.
.param l_lead = {lead > 0 ? 2e-7*lead*(ln(2*lead/(w + tm2_thickness)) + 0.50049 + (w + tm2_thickness)/(3*lead)) : 0}

* LOSS
.param r_series = {omega*(l_coil + l_lead)/q_stated}

* OXIDE
.param c_oxide = {eps0*oxide_permittivity*w*centre_length/tm2_height*refuse}

l1 la mid {l_coil + l_lead}
r1 mid lb topmetal2 r={r_series}
c1 la sub {cpar*c_oxide/2}
c2 lb sub {cpar*c_oxide/2}

* TC1RSTM2 from section 2.13 of the process specification. The series R is stated at 27 C and rises with the metal.
.model topmetal2 r tnom=27 tc1=3.8e-3

.ends inductor2
