# Runner case: one pass, one failure

package require tcltest 2.5
namespace import ::tcltest::*

test alpha-1 {one and one make two} -body {
    expr {1 + 1}
} -result 2

test alpha-2 {a failing case, listed as a miss} -body {
    expr {1 + 1}
} -result 3

cleanupTests
