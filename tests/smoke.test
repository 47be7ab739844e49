# Runner smoke test

package require tcltest 2.5
namespace import ::tcltest::*

test runner-1 {the runner loads a test file} -body {
    expr {1 + 1}
} -result 2

cleanupTests
