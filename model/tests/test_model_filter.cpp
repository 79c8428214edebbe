// Loop filter against its closed form
#include <cmath>

#include "loop/blocks.hpp"
#include "model_support.hpp"

using namespace slarix;

int main() {
  test::Checks check("model_filter");
  return test::run_suite(check, [&] {
    const loop::FilterValues filter{12e3, 20e-12, 1.3e-12};
    const double total = filter.c1 + filter.c2;
    const double tau = filter.r * filter.c1 * filter.c2 / total;
    const double v0 = 0.8;

    // Deliver a 10 fC packet in 10 fs, short enough to stand for an impulse
    const double charge = 10e-15;
    const double width = 10e-15;
    const loop::FilterState start{v0, v0};
    const loop::FilterState packed = loop::advance_filter(start, filter, charge / width, width);
    check.near("vctrl jumps by Q / C2", packed.vctrl - v0, charge / filter.c2, 1e-6);
    check.near("C1 holds through the packet", packed.c1 - v0, 0.0, 1e-6);

    // Share the charge through R with the time constant R C1 C2 / (C1 + C2)
    for (const double multiple : {0.5, 1.0, 3.0, 20.0}) {
      const double t = multiple * tau;
      const loop::FilterState later = loop::advance_filter(packed, filter, 0.0, t);
      const double settled = v0 + charge / total;
      const double decay = std::exp(-t / tau);
      check.near("vctrl after " + std::to_string(multiple) + " tau", later.vctrl,
                 settled + charge * filter.c1 / (filter.c2 * total) * decay, 1e-7);
      check.near("C1 after " + std::to_string(multiple) + " tau", later.c1, settled - charge / total * decay, 1e-7);
    }

    // Constant current: ramp of I / (C1 + C2) with I R C1 / (C1 + C2) across R
    const double current = 50e-6;
    const double span = 60.0 * tau;
    const loop::FilterState ramped = loop::advance_filter(start, filter, current, span);
    check.near("charge under constant current", filter.c1 * ramped.c1 + filter.c2 * ramped.vctrl,
               total * v0 + current * span, 1e-20);
    check.near("voltage across R under constant current", ramped.vctrl - ramped.c1,
               current * filter.r * filter.c1 / total, 1e-9);

    // Many short steps give the same state as one long one
    loop::FilterState stepped = start;
    for (int i = 0; i < 1000; ++i) stepped = loop::advance_filter(stepped, filter, current, span / 1000);
    check.near("split steps agree on vctrl", stepped.vctrl, ramped.vctrl, 1e-9);
    check.near("split steps agree on C1", stepped.c1, ramped.c1, 1e-9);

    // A wrong sign or a swapped capacitor would move these by far more than the tolerance
    check.that("the packet raises vctrl", packed.vctrl > v0);
  });
}
