// ngspice decks and processes for the device tables

#include "tables/Ngspice.hh"

#include "common/Failure.hh"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fcntl.h>
#include <fstream>
#include <iterator>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace otpole {

namespace {

std::string number(double value)
{
  char text[64];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

}  // namespace

std::string defaultTableDeckFolder()
{
  return OTPOLE_TABLE_DECKS;
}

void makeFolder(const std::string &path)
{
  // create each missing level
  for (std::size_t slash = path.find('/', 1); ; slash = path.find('/', slash + 1)) {
    std::string level = slash == std::string::npos ? path : path.substr(0, slash);
    if (!level.empty() && mkdir(level.c_str(), 0755) != 0 && errno != EEXIST)
      throw Failure("cannot create folder " + level + ": " + std::strerror(errno));
    if (slash == std::string::npos)
      break;
  }
}

std::string modelInstance(const std::string &instance, const std::string &model)
{
  return "@m." + instance + ".m" + model;
}

std::string ammeter(const MeteredDevice &device, char terminal)
{
  return std::string("v") + terminal + "_" + device.instance;
}

std::string deviceLines(const MeteredDevice &device)
{
  std::string lines;
  auto terminal = [&](char name, const std::string &node, bool metered) {
    if (!metered)
      return node;
    std::string inner = node + "_" + device.instance + "_" + name;
    lines += ammeter(device, name) + " " + node + " " + inner + " 0\n";
    return inner;
  };
  std::string drain = terminal('d', device.drain, device.meterDrain);
  std::string gate = terminal('g', device.gate, device.meterGate);
  std::string source = terminal('s', device.source, device.meterSource);
  std::string bulk = terminal('b', device.bulk, device.meterBulk);
  const Geometry &g = device.geometry;
  lines += device.instance + " " + drain + " " + gate + " " + source + " " + bulk + " " + g.model + " w=" + number(g.width)
      + " l=" + number(g.length) + " nf=" + std::to_string(g.fingers) + " ad=" + number(device.drainArea)
      + " as=" + number(device.sourceArea) + " pd=" + number(device.drainPerimeter)
      + " ps=" + number(device.sourcePerimeter) + (device.noDiffusionResistance ? " nrd=0 nrs=0" : "") + "\n";
  return lines;
}

double processCpuSeconds()
{
  rusage usage{};
  getrusage(RUSAGE_SELF, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace otpole
