// Validation comparison

#include "measure/Comparison.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace otpole {

double Comparison::excess() const
{
  double allowance = std::max(bound.relative * std::fabs(reference), bound.absolute);
  return std::fabs(error()) / allowance;
}

std::string Comparison::text() const
{
  char numbers[160];
  if (reference != 0.0)
    std::snprintf(numbers, sizeof numbers, ": %.5g against %.5g, error %.3g (%+.2f%%), %s", value, reference, error(),
                  100.0 * error() / std::fabs(reference), passes() ? "passes" : "fails");
  else
    std::snprintf(numbers, sizeof numbers, ": %.5g against %.5g, error %.3g, %s", value, reference, error(),
                  passes() ? "passes" : "fails");
  return point + numbers;
}

Comparison compare(const std::string &point, double value, double reference, const ErrorBound &bound)
{
  if (!std::isfinite(value) || !std::isfinite(reference))
    throw Failure("comparison at " + point + ": a value that is not finite");
  if (!(bound.relative >= 0.0) || !(bound.absolute > 0.0) || !std::isfinite(bound.relative)
      || !std::isfinite(bound.absolute))
    throw Failure("comparison at " + point + ": the bound is not usable");
  return Comparison{point, value, reference, bound};
}

const Comparison &worst(const std::vector<Comparison> &comparisons)
{
  if (comparisons.empty())
    throw Failure("comparison: no figures to compare");
  const Comparison *found = &comparisons.front();
  for (const Comparison &comparison : comparisons)
    if (comparison.excess() > found->excess())
      found = &comparison;
  return *found;
}

}  // namespace otpole
