// Corner definitions

#pragma once

#include "arcs/CellDescription.hh"

#include <map>
#include <string>
#include <vector>

namespace otpole {

// A span of rail voltages in whole millivolts.
struct MillivoltRange
{
  int lowMillivolts = 0;
  int highMillivolts = 0;
};

// The level shifters' range study walks each rail in this step, and over this span unless the corner
// file's [range_study] names another.
constexpr int rangeStudyStepMillivolts = 50;
constexpr MillivoltRange defaultRangeStudySpan{800, 2100};

// The span of the range study on the input rail (LOWLVPWR or VPWRIN) and on the output rail, VPWR.
struct RangeStudySpan
{
  MillivoltRange input = defaultRangeStudySpan;
  MillivoltRange output = defaultRangeStudySpan;
};

struct Corner
{
  std::string path;
  std::string name;     // e.g. tt_025C_1v80_in1v20
  std::string kit;      // e.g. sky130A
  std::string library;  // e.g. sky130_fd_sc_hd
  std::string process;  // section of libs.tech/combined/sky130.lib.spice, e.g. tt
  double temperature = 0.0;             // degrees C
  std::map<std::string, double> rails;  // volts, by voltage name
  std::string kitLiberty;               // nearest kit corner's Liberty, relative to the kit folder
  bool kitReference = false;            // the kit ships tables at this very corner
  std::string configuration;            // signoff configuration, e.g. otpole_shift
  std::vector<std::string> cells;       // cells characterised at this corner
  RangeStudySpan rangeStudy;            // from [range_study], or the default span

  // Throws Failure on a rail that the corner does not set.
  double railVoltage(const std::string &voltageName) const;
};

// Throws Failure naming the file and key on a missing, unknown or garbled key, a missing rail,
// a rail outside the device tables' room, a range study span that is off its step, out of order, not
// above 0 V or beyond the device tables' room, or a name that disagrees with the contents.
Corner loadCorner(const std::string &path);

// The kit Liberty under $PDK_ROOT. Throws Failure when PDK_ROOT is unset or the file is missing.
std::string kitLibertyPath(const Corner &corner);

// Throws Failure naming the cell when one of its rails has no voltage in the corner, when a power,
// backup power or n-well rail is at 0 V or below, or when a level shifter's type disagrees with its
// rails. Type LH needs the input rail at or below the output rail, HL at or above, and HL_LH takes either.
void checkCornerRails(const Corner &corner, const CellDescription &cell);

}  // namespace otpole
