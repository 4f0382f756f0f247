package require tcltest 2.5
namespace import -force ::tcltest::test

test runner-1 {the runner counts a passing test} -body {
    expr {1 + 1}
} -result 2
