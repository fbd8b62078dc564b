* Vsb = {{VSB}} V: the bulk rail and three copies of the device, each with a
* 0 V probe source on every terminal; the unit small-signal source sits on
* the gate probe of copy {{K}}g, the drain probe of {{K}}d, the bulk probe of {{K}}b
vbulk{{K}} bulk{{K}} 0 dc {{VB}}
X{{K}}g d{{K}}g g{{K}}g s{{K}}g b{{K}}g {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd{{K}}g d{{K}}g drain dc 0 ac 0
vg{{K}}g g{{K}}g gate dc 0 ac 1
vs{{K}}g s{{K}}g 0 dc 0 ac 0
vb{{K}}g b{{K}}g bulk{{K}} dc 0 ac 0
X{{K}}d d{{K}}d g{{K}}d s{{K}}d b{{K}}d {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd{{K}}d d{{K}}d drain dc 0 ac 1
vg{{K}}d g{{K}}d gate dc 0 ac 0
vs{{K}}d s{{K}}d 0 dc 0 ac 0
vb{{K}}d b{{K}}d bulk{{K}} dc 0 ac 0
X{{K}}b d{{K}}b g{{K}}b s{{K}}b b{{K}}b {{MODEL}} w={{W_UM}} l={{L_UM}} ad=0 as=0 pd=0 ps=0
vd{{K}}b d{{K}}b drain dc 0 ac 0
vg{{K}}b g{{K}}b gate dc 0 ac 0
vs{{K}}b s{{K}}b 0 dc 0 ac 0
vb{{K}}b b{{K}}b bulk{{K}} dc 0 ac 1
