* inductor2: lumped pi model of the octagonal TopMetal2 spiral
* rendered from templates/inductor2.spice.j2 by gaitrip/inductor.py; the same
* formulas are in gaitrip/inductor.py and a test holds the two equal
{% if CAP_SCALE != 1 %}
* every capacitance of this copy is scaled by {{ CAP_SCALE }} for a sensitivity run
{% endif %}

* w, s, d in metres as the kit's LVS deck writes them; freq sets the skin depth
.subckt inductor2 LA LB SUB w=10u s=2u d=140u nr_r=1 freq={{ FREQUENCY }}

* -----------------------------------------------------------------------------
* Geometry
* -----------------------------------------------------------------------------
.param tan8     = { {{ TAN }} }
.param pitch    = {w + s}
.param dout     = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg     = {(dout + d)/2}
.param fill     = {(dout - d)/(dout + d)}
.param len      = {8*tan8*nr_r*(d + w + (nr_r - 1)*pitch) + 2*{{ LEAD }}e-6}
.param xend     = {ceil((s*(sqrt(2) - 0.5) + w/sqrt(2))/{{ GRID }}e-6 - 1e-6)*{{ GRID }}e-6}
.param lunder   = {2*xend + w + pitch*(sqrt(2) - 1)}
.param nvia     = {floor((w - 2*{{ VIA_ENCLOSURE }}e-6 + {{ VIA_SPACE }}e-6)/({{ VIA }}e-6 + {{ VIA_SPACE }}e-6))}

* -----------------------------------------------------------------------------
* Series branch: current-sheet L, skin-effect R with its temperature coefficient
* -----------------------------------------------------------------------------
.param lser     = { {{ MU0 }}*nr_r*nr_r*davg*{{ SHEET_C1 }}/2*(ln({{ SHEET_C2 }}/fill) + {{ SHEET_C3 }}*fill + {{ SHEET_C4 }}*fill*fill) }
.param x2       = { {{ TM2_THICKNESS }}/sqrt({{ TM2_SHEET }}*{{ TM2_THICKNESS }}/({{ PI }}*freq*{{ MU0 }})) }
.param x1       = { {{ TM1_THICKNESS }}/sqrt({{ TM1_SHEET }}*{{ TM1_THICKNESS }}/({{ PI }}*freq*{{ MU0 }})) }
.param rcoil    = { {{ TM2_SHEET }}*len/w*x2/(1 - exp(-x2)) }
.param runder   = {(nr_r - 1)*{{ TM1_SHEET }}*lunder/w*x1/(1 - exp(-x1))}
.param rvia     = {(nr_r - 1)*2*{{ TV2_OHMS }}/(nvia*nvia)}
.param share2   = {0.5 + 0.5*x2*exp(-x2)/(1 - exp(-x2))}
.param share1   = {0.5 + 0.5*x1*exp(-x1)/(1 - exp(-x1))}
.param rser     = {rcoil + runder + rvia}
.param tcser    = { {{ TC }}*(rcoil*share2 + runder*share1 + rvia)/rser }

* -----------------------------------------------------------------------------
* Shunt branches: oxide (area and edge), substrate to half the outer diameter
* -----------------------------------------------------------------------------
.param cline    = { {{ EPS0 }}*{{ EPS_OXIDE }}*(1.15*w/{{ TM2_HEIGHT }} + 2.80*pow({{ TM2_THICKNESS }}/{{ TM2_HEIGHT }}, 0.222)) }
.param cox      = {cline*len/2*{{ CAP_SCALE }}}
.param foot     = {len*cline*{{ TM2_HEIGHT }}/({{ EPS0 }}*{{ EPS_OXIDE }})}
.param depth    = {dout/2}
.param csub     = { {{ EPS0 }}*{{ EPS_SILICON }}*foot/depth/2*{{ CAP_SCALE }} }
.param rsub     = {2*{{ RHO_SUBSTRATE }}*depth/foot}
.param cser     = {(nr_r - 1)*{{ EPS0 }}*{{ EPS_OXIDE }}*w*w/{{ TV2_GAP }}*{{ CAP_SCALE }}}

Rser  LA  mid  {rser}  tc1={tcser}
Lser  mid LB   {lser}
Cser  LA  LB   {cser}
Cox1  LA  sa   {cox}
Rsub1 sa  SUB  {rsub}
Csub1 sa  SUB  {csub}
Cox2  LB  sb   {cox}
Rsub2 sb  SUB  {rsub}
Csub2 sb  SUB  {csub}
.ends inductor2
