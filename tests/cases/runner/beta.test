# Runner case: one pass

package require tcltest 2.5
namespace import ::tcltest::*

test beta-1 {two and two make four} -body {
    expr {2 + 2}
} -result 4

cleanupTests
