// Level shifter voltage ranges

#pragma once

#include "arcs/Corner.hh"

#include <functional>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace otpole {

// One input rail (LOWLVPWR or VPWRIN) and output rail (VPWR) setting, in whole millivolts.
struct RailPair
{
  int inputMillivolts = 0;
  int outputMillivolts = 0;
};

bool operator==(const RailPair &left, const RailPair &right);

// What a transient at one pair showed. The seen text says what the output did,
// such as "X rose in 512 ps and fell in 431 ps" or "X at 13 nV 2 ns after A rose".
struct PairOutcome
{
  RailPair pair;
  bool switches = false;
  std::string seen;
};

// Runs the transient at a pair and returns its outcome. A run that cannot finish throws.
using PairProbe = std::function<PairOutcome(const RailPair &)>;

// One end of a claimed range, scanned outward with the other rail at its hardest companion.
struct RangeEnd
{
  std::string name;                          // input low, input high, output low or output high
  int millivolts = 0;                        // the claimed end
  int companionMillivolts = 0;               // the other rail, held during the scan
  bool atDomainEdge = false;                 // nothing lies outside the end to scan in its rail's domain
  std::optional<PairOutcome> firstFailing;   // first failing pair outward, if any within that domain
  std::vector<PairOutcome> passedOutside;    // pairs outside the range that still passed, nearest first
};

struct RangeSettings
{
  MillivoltRange statedInput;        // the candidate input range, such as the kit's statement
  MillivoltRange statedOutput;       // the candidate output range
  int stepMillivolts = rangeStudyStepMillivolts;
  MillivoltRange inputDomain = defaultRangeStudySpan;   // the study's span on the input rail
  MillivoltRange outputDomain = defaultRangeStudySpan;  // the study's span on the output rail
  int maximumRuns = 200;           // probe calls allowed; needing one more throws Failure
};

struct RangeProof
{
  bool proven = false;              // false when narrowing emptied a range
  MillivoltRange input;
  MillivoltRange output;
  std::vector<PairOutcome> tried;   // every distinct pair probed, in the order first probed
  std::vector<RangeEnd> ends;       // input low, input high, output low, output high; empty unless proven
  std::string reason;               // why it is not proven, naming the last failing pair
};

// Throws Failure on settings that are out of order, off the step grid from their domain's low end, or
// outside their rail's domain.
void checkRangeSettings(const RangeSettings &settings);

// Narrows the stated ranges until every combination of their ends switches, then scans each end
// outward to the first failing pair. Throws Failure on bad settings, on an outcome for another
// pair, on an outcome without a seen text and on needing more than maximumRuns probe calls.
// An exception from the probe passes through.
RangeProof proveRanges(const RangeSettings &settings, const PairProbe &probe);

// Prints the claimed ranges in volts, every tried pair and each end's first failing pair.
void writeRangeProof(const RangeProof &proof, std::ostream &out);

}  // namespace otpole
