// Sampled waveform with dense output

#include "common/Waveform.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <set>

namespace otpole {

const char *edgeName(Edge edge)
{
  return edge == Edge::Rise ? "rise" : "fall";
}

Edge opposite(Edge edge)
{
  return edge == Edge::Rise ? Edge::Fall : Edge::Rise;
}

Waveform::Waveform(std::vector<double> time, std::vector<double> value)
    : time_(std::move(time)), value_(std::move(value))
{
  if (time_.size() != value_.size())
    throw Failure("waveform: time and value counts differ");
  for (std::size_t i = 1; i < time_.size(); ++i)
    if (!(time_[i] > time_[i - 1]))
      throw Failure("waveform: times do not increase");
}

Waveform::Waveform(std::vector<double> time, std::vector<double> value, std::vector<double> slope)
    : Waveform(std::move(time), std::move(value))
{
  if (slope.size() != value_.size())
    throw Failure("waveform: slope and value counts differ");
  slope_ = std::move(slope);
}

double Waveform::start() const
{
  if (time_.empty())
    throw Failure("waveform: empty");
  return time_.front();
}

double Waveform::stop() const
{
  if (time_.empty())
    throw Failure("waveform: empty");
  return time_.back();
}

std::size_t Waveform::interval(double t) const
{
  if (time_.size() < 2)
    throw Failure("waveform: fewer than two samples");
  auto upper = std::upper_bound(time_.begin(), time_.end(), t);
  std::size_t i = upper == time_.begin() ? 0 : std::size_t(upper - time_.begin()) - 1;
  return std::min(i, time_.size() - 2);
}

double Waveform::segmentValue(std::size_t i, double t) const
{
  double h = time_[i + 1] - time_[i];
  double s = (t - time_[i]) / h;
  if (slope_.empty())
    return value_[i] + s * (value_[i + 1] - value_[i]);

  // evaluate the cubic Hermite basis
  double s2 = s * s, s3 = s2 * s;
  return (2 * s3 - 3 * s2 + 1) * value_[i] + (s3 - 2 * s2 + s) * h * slope_[i]
      + (-2 * s3 + 3 * s2) * value_[i + 1] + (s3 - s2) * h * slope_[i + 1];
}

double Waveform::at(double t) const
{
  if (time_.size() == 1)
    return value_[0];
  if (t < time_.front() || t > time_.back())
    throw Failure("waveform: time outside the samples");
  return segmentValue(interval(t), t);
}

std::optional<double> Waveform::segmentCrossing(std::size_t i, double level, Edge edge) const
{
  double a = value_[i] - level, b = value_[i + 1] - level;
  bool up = edge == Edge::Rise;

  // bracket a crossing in the right direction
  bool crosses = up ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
  if (!crosses && !slope_.empty()) {
    // a Hermite segment can cross inside even when its ends do not bracket; sample it
    const int pieces = 8;
    double t0 = time_[i], h = time_[i + 1] - t0;
    double previous = a;
    for (int k = 1; k <= pieces; ++k) {
      double t = t0 + h * k / pieces;
      double v = segmentValue(i, t) - level;
      if (up ? (previous < 0 && v >= 0) : (previous > 0 && v <= 0)) {
        double lo = t0 + h * (k - 1) / pieces, hi = t;
        for (int n = 0; n < 60; ++n) {
          double mid = 0.5 * (lo + hi);
          double vm = segmentValue(i, mid) - level;
          if (up ? vm < 0 : vm > 0)
            lo = mid;
          else
            hi = mid;
        }
        return 0.5 * (lo + hi);
      }
      previous = v;
    }
    return std::nullopt;
  }
  if (!crosses)
    return std::nullopt;
  if (slope_.empty())
    return time_[i] + (time_[i + 1] - time_[i]) * a / (a - b);

  // bisect the cubic inside the bracket
  double lo = time_[i], hi = time_[i + 1];
  for (int n = 0; n < 60; ++n) {
    double mid = 0.5 * (lo + hi);
    double vm = segmentValue(i, mid) - level;
    if (up ? vm < 0 : vm > 0)
      lo = mid;
    else
      hi = mid;
  }
  return 0.5 * (lo + hi);
}

std::optional<double> Waveform::crossing(double level, Edge edge, double after) const
{
  if (time_.size() < 2)
    throw Failure("waveform: fewer than two samples");
  for (std::size_t i = 0; i + 1 < time_.size(); ++i) {
    if (time_[i + 1] < after)
      continue;
    auto t = segmentCrossing(i, level, edge);
    if (t && *t >= after)
      return t;
  }
  return std::nullopt;
}

std::optional<double> Waveform::lastCrossing(double level, Edge edge, double before) const
{
  if (time_.size() < 2)
    throw Failure("waveform: fewer than two samples");
  for (std::size_t i = time_.size() - 1; i-- > 0;) {
    if (time_[i] > before)
      continue;
    auto t = segmentCrossing(i, level, edge);
    if (t && *t <= before)
      return t;
  }
  return std::nullopt;
}

double Waveform::segmentIntegral(std::size_t i, double from, double to) const
{
  if (slope_.empty() || (from == time_[i] && to == time_[i + 1])) {
    if (slope_.empty())
      return 0.5 * (segmentValue(i, from) + segmentValue(i, to)) * (to - from);
    double h = time_[i + 1] - time_[i];
    return h * (0.5 * (value_[i] + value_[i + 1]) + h * (slope_[i] - slope_[i + 1]) / 12.0);
  }

  // integrate the cubic part of a segment by three-point Gauss
  static const double nodes[3] = {-0.7745966692414834, 0.0, 0.7745966692414834};
  static const double weights[3] = {5.0 / 9.0, 8.0 / 9.0, 5.0 / 9.0};
  double half = 0.5 * (to - from), centre = 0.5 * (to + from), sum = 0.0;
  for (int k = 0; k < 3; ++k)
    sum += weights[k] * segmentValue(i, centre + half * nodes[k]);
  return sum * half;
}

double Waveform::integral(double from, double to) const
{
  if (time_.size() < 2)
    throw Failure("waveform: fewer than two samples");
  if (from < time_.front() || to > time_.back() || from > to)
    throw Failure("waveform: integral outside the samples");
  double sum = 0.0;
  for (std::size_t i = 0; i + 1 < time_.size(); ++i) {
    double a = std::max(from, time_[i]), b = std::min(to, time_[i + 1]);
    if (b > a)
      sum += segmentIntegral(i, a, b);
  }
  return sum;
}

double Waveform::maximum(double from, double to) const
{
  double best = at(from);
  for (std::size_t i = 0; i < time_.size(); ++i)
    if (time_[i] >= from && time_[i] <= to)
      best = std::max(best, value_[i]);
  return std::max(best, at(to));
}

double Waveform::minimum(double from, double to) const
{
  double best = at(from);
  for (std::size_t i = 0; i < time_.size(); ++i)
    if (time_[i] >= from && time_[i] <= to)
      best = std::min(best, value_[i]);
  return std::min(best, at(to));
}

Waveform Waveform::times(const Waveform &other) const
{
  std::set<double> points(time_.begin(), time_.end());
  points.insert(other.time_.begin(), other.time_.end());
  double lo = std::max(start(), other.start()), hi = std::min(stop(), other.stop());
  std::vector<double> t, v;
  for (double p : points)
    if (p >= lo && p <= hi) {
      t.push_back(p);
      v.push_back(at(p) * other.at(p));
    }
  return Waveform(std::move(t), std::move(v));
}

}  // namespace otpole
