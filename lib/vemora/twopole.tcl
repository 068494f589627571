# Stable two-pole model of the explicit three-moment delay approximation

namespace eval vemora::twopole {}

# p1 = -m2/m3 always and p2 from the ratio steps, with residues matched to
# m0 and m1 (the paper's section 4). p2 < p1 is flagged and never reordered:
# on far trunk nodes it comes with a small negative k2, and an exchange would
# move that residue onto the pole the explicit formula relies on. ARGS is
# the optional origin of the moments (net NET node NODE) that errors name.
proc vemora::twopole::model {moments args} {
    set at [vemora::moments::origin $args]
    lassign $moments m0 m1 m2 m3
    lassign [vemora::moments::ratio_steps $moments {*}$args] step1 equal1 step2 equal2
    set p1 [expr {-double($m2) / $m3}]
    if {!($p1 > 0) || $p1 == Inf} {
        vemora::error 1921 "${at}moments {$moments} give p1 = -m2/m3 = $p1, not a positive pole."
    }
    set model [dict create metric two_pole status ok p2_below_p1 0]

    # Equal ratios give one pole at p1. So does a first step of exactly 0,
    # where p2 = 0 and its term k2/p2 vanishes in the limit.
    if {($equal1 && $equal2) || $step1 == 0} {
        return [dict replace $model order 1 poles [list $p1] residues [list [expr {$m0 * $p1}]]]
    }

    # Equal later ratios alone send p2 to infinity. In the limit the second
    # term is a step of m0 + m1 p1 at t = 0, and p1 keeps k1 = -m1 p1^2, so
    # m0 and m1 still match.
    if {$equal2} {
        return [dict replace $model order 1 poles [list $p1] residues [list [expr {-$m1 * $p1 * $p1}]]]
    }
    set p2 [expr {$p1 * abs($step1 / $step2)}]
    if {abs($p1 - $p2) <= 1e-9 * $p1} {
        vemora::error 1923 "${at}moments {$moments}: p2 equals p1 within 1e-9, so the residues are undefined."
    }
    set k1 [expr {$p1 * $p1 * ($m0 + $m1 * $p2) / ($p1 - $p2)}]
    set k2 [expr {-$p2 * $p2 * ($m0 + $m1 * $p1) / ($p1 - $p2)}]
    dict replace $model order 2 poles [list $p1 $p2] residues [list $k1 $k2] \
        p2_below_p1 [expr {$p2 < $p1}]
}
