package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

# comments, continuations and inline comments
set cards [makeFile {* cards for the SPICE reader: comments, continuations, inline comments

.subckt arr D0 G
+ S B ; the ports run on
XA0 D0 G S B sg13_hv_nmos w=1u l=1u $ kept unless asked
XA1 D0 G
* a comment between a card and its continuation
+ S B sg13_hv_nmos w=1u l=1u
XD0 S S S B sg13_hv_nmos w=1u l=1u
.ends arr
XA9 D9 G S B sg13_hv_nmos w=1u l=1u} spice_cards.spice]

test spice-cards {comments dropped, continuations joined, each card on its first line} -body {
    lindex [coalt::spice::cards $cards] 0
} -result {{3 {.subckt arr D0 G  S B}} {5 {XA0 D0 G S B sg13_hv_nmos w=1u l=1u $ kept unless asked}} {6 {XA1 D0 G  S B sg13_hv_nmos w=1u l=1u}} {9 {XD0 S S S B sg13_hv_nmos w=1u l=1u}} {10 {.ends arr}} {11 {XA9 D9 G S B sg13_hv_nmos w=1u l=1u}}}

test spice-cards-dollar {$ ends a line only when asked, as in the kit's model files} -body {
    lindex [coalt::spice::cards $cards {$;}] 0 1
} -result {5 {XA0 D0 G S B sg13_hv_nmos w=1u l=1u}}

test spice-cards-missing {a file that is not there} -body {
    catch {coalt::spice::cards [file join [file dirname $cards] no_such.spice]}
} -result 1

test spice-subckt-units {the check counts a continued unit and stops at .ends} -body {
    coalt::check::read_subckt $cards arr
} -result {D0 2}

test spice-subckt-missing {a subcircuit the file does not hold} -body {
    list [catch {coalt::check::read_subckt $cards arrx} message] $message
} -result {1 {spice_cards.spice: no subcircuit arrx}}

removeFile spice_cards.spice
cleanupTests
