# Runner case: a file that stops with an error

package require tcltest 2.5
namespace import ::tcltest::*

test broken-1 {a case that passes before the error} -body {
    expr {3 + 3}
} -result 6

error "the broken case file stops here"
