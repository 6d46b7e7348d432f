package ifneeded kumra::trim 1.0 [list source [file join $dir trim.tcl]]
package ifneeded kumra::ngspice 1.0 [list source [file join $dir ngspice.tcl]]
package ifneeded kumra::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded kumra::model 1.0 [list source [file join $dir model.tcl]]
