# Normal distribution

namespace eval moot::stats {}

# Error function, by the series for small arguments and the continued fraction of
# erfc for large ones, to about 1e-14.
proc moot::stats::erf {x} {
    if {$x < 0} {
        return [expr {-[erf [expr {-$x}]]}]
    }
    if {$x < 2.5} {
        set term [expr {double($x)}]
        set sum $term
        set square [expr {$x * $x}]
        for {set n 1} {$n < 200} {incr n} {
            set term [expr {-$term * $square / $n}]
            set next [expr {$term / (2 * $n + 1)}]
            set sum [expr {$sum + $next}]
            if {abs($next) < 1e-17 * abs($sum)} break
        }
        return [expr {2.0 / sqrt(acos(-1)) * $sum}]
    }
    # Evaluate erfc(x) = exp(-x^2) / sqrt(pi) / (x + 1/2 / (x + 1 / (x + 3/2 / (x + ...)))).
    set fraction 0.0
    for {set n 60} {$n >= 1} {incr n -1} {
        set fraction [expr {($n / 2.0) / ($x + $fraction)}]
    }
    expr {1.0 - exp(-$x * $x) / sqrt(acos(-1)) / ($x + $fraction)}
}

# Standard normal distribution function.
proc moot::stats::phi {z} {
    expr {0.5 * (1.0 + [erf [expr {$z / sqrt(2.0)}]])}
}

# Inverse of the standard normal distribution function, by bisection.
proc moot::stats::probit {p} {
    if {![moot::is_number $p] || $p <= 0 || $p >= 1} {
        moot::run_error "the probit needs a probability strictly between 0 and 1, not '$p'"
    }
    set low -40.0
    set high 40.0
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[phi $middle] < $p} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high - $low < 1e-12} break
    }
    expr {0.5 * ($low + $high)}
}

# Draw a standard normal number from Tcl's generator, which srand seeds.
proc moot::stats::normal {} {
    set u [expr {rand()}]
    while {$u <= 0} {
        set u [expr {rand()}]
    }
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}
}
