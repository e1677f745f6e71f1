// Device geometry keys

#include "common/DeviceModel.hh"

#include <cmath>
#include <cstdio>
#include <tuple>

namespace otpole {

namespace {

long nanometres(double micrometres)
{
  return std::lround(micrometres * 1000.0);
}

}  // namespace

bool Geometry::operator<(const Geometry &other) const
{
  return std::make_tuple(model, nanometres(width), nanometres(length), fingers)
      < std::make_tuple(other.model, nanometres(other.width), nanometres(other.length), other.fingers);
}

bool Geometry::operator==(const Geometry &other) const
{
  return model == other.model && nanometres(width) == nanometres(other.width)
      && nanometres(length) == nanometres(other.length) && fingers == other.fingers;
}

std::string Geometry::key() const
{
  char text[256];
  std::snprintf(text, sizeof text, "%s_w%.3f_l%.3f_nf%d", model.c_str(), width, length, fingers);
  return text;
}

}  // namespace otpole
