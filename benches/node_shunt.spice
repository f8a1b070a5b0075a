* 10 Gohm from every node to ground; without it some operating points at slow_cold fail.
* The settling and power-up transients leave it out, because at 1 Gohm it already moved the
* Miller inputs' common mode (see the design notes).
.options rshunt=1e10
