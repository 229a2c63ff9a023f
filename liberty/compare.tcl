# uscurve::libcompare -- two Liberty libraries compared table by table (bin/uscurve diff).
package require uscurve::core
package require uscurve::liberty
package require uscurve::libmerge
package provide uscurve::libcompare 0.1

namespace eval uscurve::libcompare {
    namespace path ::uscurve::liberty
}
