// Validation comparison

#pragma once

#include <string>
#include <vector>

namespace otpole {

// A figure passes when its error is within the relative share of the reference or within the
// absolute amount, so it fails only when both are exceeded.
struct ErrorBound
{
  double relative = 0.0;
  double absolute = 0.0;  // SI units: seconds or joules
};

// 5% or 2 ps for delays and transitions, 5% or 2 fJ for energies.
inline constexpr ErrorBound timingBound{0.05, 2e-12};
inline constexpr ErrorBound energyBound{0.05, 2e-15};

// 5% for input capacitance, whose specification gives no absolute amount, so the absolute one is
// set far below any pin's.
inline constexpr ErrorBound capacitanceBound{0.05, 1e-21};

struct Comparison
{
  std::string point;
  double value = 0.0;
  double reference = 0.0;
  ErrorBound bound;

  double error() const { return value - reference; }

  // Error over the larger of the two allowances; above 1 the figure fails.
  double excess() const;

  bool passes() const { return excess() <= 1.0; }

  // "A to X rise 0.1 ns 5 fF: 1.0523e-10 against 1.0381e-10, error 1.42e-12 (+1.37%), passes"
  std::string text() const;
};

// Throws Failure on a value or reference that is not finite and on a bound with a negative share
// or an absolute amount that is not positive.
Comparison compare(const std::string &point, double value, double reference, const ErrorBound &bound);

// The comparison with the greatest excess, the first of equals. Throws Failure on an empty set.
const Comparison &worst(const std::vector<Comparison> &comparisons);

}  // namespace otpole
