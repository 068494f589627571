# Two-pole Pade approximation from m0 to m3

namespace eval vemora::pade {}

# Denominator 1 + d1 s + d2 s^2 from the 2x2 moment system, numerator
# b0 + b1 s. The status is unstable when d2 < 0 and oscillatory when
# d1^2 < 4 d2; such a model has no delay. ARGS is the optional origin of
# the moments (net NET node NODE) that errors name.
proc vemora::pade::model {moments args} {
    set at [vemora::moments::origin $args]
    lassign $moments m0 m1 m2 m3
    lassign [vemora::moments::ratio_steps $moments {*}$args] step1 equal1 step2 equal2

    # equal ratios: one pole at m0/m1
    if {$equal1 && $equal2} {
        set pole [expr {-double($m0) / $m1}]
        return [dict create metric pade status ok order 1 d1 [expr {1.0 / $pole}] d2 0.0 \
            b0 [expr {double($m0)}] b1 0.0 poles [list $pole] residues [list [expr {$m0 * $pole}]]]
    }

    # Equal later ratios with an unequal first make d2 zero to working
    # precision: the Pade is then 1 + d1 s over b0 + b1 s, one pole with a
    # direct share b1/d1 of the step at t = 0. The root node of a single RC
    # behind a driver resistance is exactly this.
    if {$equal2} {
        set d1 [expr {-double($m2) / $m1}]
        set b1 [expr {$m1 + $d1 * $m0}]
        set pole [expr {1.0 / $d1}]
        return [dict create metric pade status ok order 1 d1 $d1 d2 0.0 b0 [expr {double($m0)}] b1 $b1 \
            poles [list $pole] residues [list [expr {($m0 - $b1 / $d1) * $pole}]]]
    }

    # An equal first step with unequal later ones makes the 2x2 system
    # singular: d2 is unbounded and D(s) has a root at 0 to working
    # precision. Its sign means nothing, so the ratio flag is not compared.
    if {$equal1} {
        return [dict create metric pade status unstable order 2 d1 {} d2 {} b0 $m0 b1 {} \
            poles {} residues {} reason "m0/m1 and m1/m2 equal within 1e-9, the system is singular"]
    }
    set ratio_stable [expr {$step1 * $step2 > 0}]
    set determinant [expr {$m0 * $m2 - $m1 * $m1}]
    set d2 [expr {($m1 * $m3 - $m2 * $m2) / $determinant}]
    set d1 [expr {($m1 * $m2 - $m0 * $m3) / $determinant}]
    set b0 [expr {double($m0)}]
    set b1 [expr {$m1 + $d1 * $m0}]
    if {$ratio_stable != ($d2 > 0)} {
        vemora::error 1911 [format "%smoments {%s}: the ratio test says %s but d2 = %.6g." \
            $at $moments [expr {$ratio_stable ? "stable" : "unstable"}] $d2]
    }
    set model [dict create metric pade order 2 d1 $d1 d2 $d2 b0 $b0 b1 $b1 poles {} residues {}]
    if {!$ratio_stable} {
        return [dict replace $model status unstable reason "d2 < 0, moment ratios not monotonic"]
    }
    set discriminant [expr {$d1 * $d1 - 4.0 * $d2}]
    if {$discriminant < 0} {
        return [dict replace $model status oscillatory reason "d1^2 < 4 d2"]
    }

    # poles of D(s) taken positive, residues N(s)/D'(s) at s = -p
    set root [expr {sqrt($discriminant)}]
    set poles [list [expr {($d1 - $root) / (2.0 * $d2)}] [expr {($d1 + $root) / (2.0 * $d2)}]]
    foreach pole $poles {
        if {!($pole > 0)} {
            vemora::error 1912 [format "%smoments {%s}: d1 = %.6g and d2 = %.6g pass the ratio test but give the pole %.6g." $at $moments $d1 $d2 $pole]
        }
    }
    set residues {}
    foreach pole $poles {
        lappend residues [expr {($b0 - $b1 * $pole) / ($d1 - 2.0 * $d2 * $pole)}]
    }
    dict replace $model status ok poles $poles residues $residues
}
