// Sampled waveform with dense output

#pragma once

#include <optional>
#include <vector>

namespace otpole {

enum class Edge { Rise, Fall };

const char *edgeName(Edge edge);
Edge opposite(Edge edge);

// A signal sampled at increasing times. With slopes it is a cubic Hermite curve between
// samples, as the solver's dense output gives; without them it is piecewise linear.
class Waveform
{
public:
  Waveform() = default;
  Waveform(std::vector<double> time, std::vector<double> value);
  Waveform(std::vector<double> time, std::vector<double> value, std::vector<double> slope);

  const std::vector<double> &time() const { return time_; }
  const std::vector<double> &value() const { return value_; }
  bool empty() const { return time_.empty(); }
  double start() const;
  double stop() const;

  double at(double t) const;

  // First time after 'after' at which the signal crosses level in the given direction.
  std::optional<double> crossing(double level, Edge edge, double after) const;

  // Last time before 'before' at which the signal crosses level in the given direction.
  std::optional<double> lastCrossing(double level, Edge edge, double before) const;

  // Integral over [from, to], exact for the curve this waveform represents.
  double integral(double from, double to) const;

  double maximum(double from, double to) const;
  double minimum(double from, double to) const;

  // Pointwise product, on the union of both sample sets (linear between samples).
  Waveform times(const Waveform &other) const;

private:
  std::size_t interval(double t) const;
  double segmentValue(std::size_t i, double t) const;
  double segmentIntegral(std::size_t i, double from, double to) const;
  std::optional<double> segmentCrossing(std::size_t i, double level, Edge edge) const;

  std::vector<double> time_;
  std::vector<double> value_;
  std::vector<double> slope_;
};

}  // namespace otpole
