* Detune search shared by the testbenches of tiamesh_pair
* Scaling B's lines moves only the share of B's tank that the lines hold, and the junction
* capacitance that they do not hold moves with the corner. Before its own analyses a testbench
* finds that share from the small-signal resonance of each element, taps open and tails on,
* at +1 % and -1 % with k_detune = 1, and sets k_detune to it, so that B's free-running offset
* is the set detune at every corner. The sweep reaches well past the f0 row's 110 to 140 GHz,
* so that the schematic, which has no wire loads and runs near 140 GHz, is searched as well.
* The including deck defines the parameters detune, rtap, k_detune, core_init and search_ac,
* and passes them to the pair.

* SEARCH SOURCES
* Differential test currents into each element's collectors, silent outside the search.
Isearch_a ca_n ca_p dc 0 ac {search_ac}
Isearch_b cb_n cb_p dc 0 ac {search_ac}

.csparam detune_set={detune}
.csparam rtap_set={rtap}

.control
* The .csparam copies follow every reset, so the given values are kept in variables before
* the search moves them.
set detune_given = $&detune_set
set rtap_given = $&rtap_set

alterparam rtap=1g
alterparam core_init=1
alterparam k_detune=1
alterparam search_ac=1

alterparam detune=0.01
reset
ac lin 601 100e9 160e9
let im_a = imag(1/(v(ca_p)-v(ca_n)))
let im_b = imag(1/(v(cb_p)-v(cb_n)))
meas ac fa_plus when im_a=0 rise=1
meas ac fb_plus when im_b=0 rise=1
let offset = fb_plus/fa_plus - 1
set offset_plus = $&offset

alterparam detune=-0.01
reset
ac lin 601 100e9 160e9
let im_a = imag(1/(v(ca_p)-v(ca_n)))
let im_b = imag(1/(v(cb_p)-v(cb_n)))
meas ac fa_minus when im_a=0 rise=1
meas ac fb_minus when im_b=0 rise=1
* A's lines keep their scale, so this is its resonance at the set detune as well.
set resonance_a = $&fa_minus

let tank_share = ($offset_plus - (fb_minus/fa_minus - 1))/0.02
echo "k_detune = $&tank_share"

alterparam k_detune=$&tank_share
alterparam detune=$detune_given
alterparam rtap=$rtap_given
alterparam core_init=0
alterparam search_ac=0
reset
.endc
