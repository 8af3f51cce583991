# Tests of scripts/nodeset.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts nodeset.tcl]

test nodeset-known "node voltages become hints, currents are dropped" -body {
    nodesets "vdd = 1.2000000000e+00\nxcore.vm = 2.5077411441e-01\nvdd#branch = -7.4e-04\n"
} -result {{.nodeset v(vdd)=1.2000} {.nodeset v(xcore.vm)=0.2508}}

test nodeset-internal "model-internal nodes and device currents are dropped" -body {
    nodesets "n.xcore.xr1.nr1#i1 = 0.3\n@n.xm1\[ids\] = 1e-6\noutp = 0.7\n"
} -result {{.nodeset v(outp)=0.7000}}

test nodeset-garbled "a value that is not a number fails" -body {
    nodesets "outp = 0.7x\n"
} -returnCodes error -match glob -result {not a number*}

test nodeset-empty "a listing without node voltages fails" -body {
    nodesets "No. of Data Rows : 1\n"
} -returnCodes error -result {no node voltages in the listing}

test rules-rename "a rule renames a prefix and the first matching rule wins" -body {
    nodesets "xcore.xfine.xota.x = 0.5\nxcore.vcm = 0.6\n" {xcore.xfine.xota.=xota. xcore.=}
} -result {{.nodeset v(xota.x)=0.5000} {.nodeset v(vcm)=0.6000}}

test rules-order "the same rules in the other order strip the prefix first" -body {
    nodesets "xcore.xfine.xota.x = 0.5\n" {xcore.= xcore.xfine.xota.=xota.}
} -result {{.nodeset v(xfine.xota.x)=0.5000}}

test rules-drop "FROM=- drops a name, and a name no rule matches stays" -body {
    nodesets "xcore.xcoarse.x1.gp = 0.6\noutp = 0.7\n" {xcore.xcoarse.x1.=-}
} -result {{.nodeset v(outp)=0.7000}}

test rules-garbled "a rule without = fails" -body {
    nodesets "outp = 0.7\n" {xcore.}
} -returnCodes error -result {a rule is FROM=TO or FROM=-, not 'xcore.'}

cleanupTests
