* arkgap start-up record

* The deck defines the logic supply source.
.include benches/powerup.spice
Vtest test_source 0 0

.tran 20n 100u uic

.control
run
wrdata startup.txt v(vref) v(xdut.xtop.ivp)

* Every npn is diode-connected with its emitter on ground, so VCE is its collector's voltage
let vce_max_v = vecmax(v(xdut.xtop.xcore.qa))
foreach collector xdut.xtop.xcore.qb xdut.xtop.xptat.xa xdut.xtop.xptat.xb
  if vecmax(v($collector)) > vce_max_v
    let vce_max_v = vecmax(v($collector))
  end
end
let vref_peak_v = vecmax(v(vref))
print vce_max_v vref_peak_v

* Lowest voltage of any start-up node
* The nodes are listed from the run's own vectors, so the figure follows the cell as it is drawn.
shell rm -f startup_nodes.txt startup_nodes.ctl
display > startup_nodes.txt
shell tclsh $ROOT/scripts/lowest_node.tcl startup_nodes.txt xdut.xtop.xstart. startup_node_min_v startup_nodes.ctl
source startup_nodes.ctl
print startup_node_min_v
.endc
