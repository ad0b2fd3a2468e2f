* Detune search shared by the testbenches of tiamesh_pair
* The detune loads one tank at its collectors, and what that load moves depends on the rest of
* the tank's capacitance, the HBTs' included, which moves with the corner. Before its own
* analyses a testbench loads each element in turn with a trial capacitance, taps open and
* tails on, finds both elements' small-signal resonances loaded and unloaded, and sets
* tank_c_a and tank_c_b to each tank's equivalent capacitance, so that B's free-running offset
* is the set detune at every corner, whichever tank carries it. The sweep reaches well past the
* f0 row's 110 to 140 GHz, so that the schematic, which has no wire loads and runs near 140 GHz,
* is searched as well. The including deck defines the parameters detune, rtap, tank_c_a,
* tank_c_b, core_init and search_ac, and passes them to the pair.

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
alterparam search_ac=1
alterparam tank_c_a=50f
alterparam tank_c_b=50f

* A loaded, B as it is
alterparam detune=0.01
reset
ac lin 601 100e9 160e9
let im_a = imag(1/(v(ca_p)-v(ca_n)))
let im_b = imag(1/(v(cb_p)-v(cb_n)))
meas ac fa_loaded when im_a=0 rise=1
meas ac fb_free when im_b=0 rise=1
set resonance_a_loaded = $&fa_loaded
set resonance_b = $&fb_free

* B loaded, A as it is
alterparam detune=-0.01
reset
ac lin 601 100e9 160e9
let im_a = imag(1/(v(ca_p)-v(ca_n)))
let im_b = imag(1/(v(cb_p)-v(cb_n)))
meas ac fa_free when im_a=0 rise=1
meas ac fb_loaded when im_b=0 rise=1

* Each trial load is 50 fF ((1.01)^2 - 1) at A and 50 fF (1/(0.99)^2 - 1) at B. An element
* oscillating alone moves by 0.925 of its small-signal shift at typical (coupling testbench, each
* element alone), because its HBTs' capacitance averaged over the swing exceeds their capacitance
* at the operating point, so each equivalent tank is taken that much larger.
let trial_a = 50e-15*(1.01*1.01 - 1)
let trial_b = 50e-15*(1/(0.99*0.99) - 1)
let shift_a = fa_free/$resonance_a_loaded
let shift_b = $resonance_b/fb_loaded
let tank_a = trial_a/(shift_a*shift_a - 1)/0.925
let tank_b = trial_b/(shift_b*shift_b - 1)/0.925
echo "tank_c_a = $&tank_a"
echo "tank_c_b = $&tank_b"

* A's resonance at the set detune, for the kick testbench's drive
let detune_a = $detune_given
if detune_a < 0
  let detune_a = 0
end
let resonance = fa_free/sqrt(1 + ((1 + detune_a)*(1 + detune_a) - 1)/0.925)
set resonance_a = $&resonance

alterparam tank_c_a=$&tank_a
alterparam tank_c_b=$&tank_b
alterparam detune=$detune_given
alterparam rtap=$rtap_given
alterparam core_init=0
alterparam search_ac=0
reset
.endc
