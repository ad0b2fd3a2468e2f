* tiamesh_core: element A, element B, the bias mirror and the base-bias generator
* The elements are mirror images about the coupling axis, and the generator sits on it.
* The reference node stays inside; the loop testbench breaks it in its own copy of the netlist.

.subckt tiamesh_core VCC VSS IREF bias_en bias_en_n core_en vb pgate
+ ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n
xa ca_p ca_n fa_p fa_n ea vb VSS tiamesh_osc
xb cb_p cb_n fb_p fb_n eb vb VSS tiamesh_osc
xm VCC VSS IREF bias_en bias_en_n core_en ea eb pgate tiamesh_mirror
xvbias VCC VSS pgate vb bias_en_n tiamesh_vbias
.ends tiamesh_core
