// Level shifter voltage ranges

#include "flow/VoltageRanges.hh"

#include "common/Failure.hh"

#include <cstdio>
#include <map>
#include <utility>

namespace otpole {

namespace {

std::string volts(int millivolts)
{
  char text[32];
  std::snprintf(text, sizeof text, "%.2f V", millivolts / 1000.0);
  return text;
}

std::string describe(const RailPair &pair)
{
  return "input " + volts(pair.inputMillivolts) + " output " + volts(pair.outputMillivolts);
}

void checkRange(const MillivoltRange &range, const std::string &name)
{
  if (range.lowMillivolts > range.highMillivolts)
    throw Failure(name + " low " + std::to_string(range.lowMillivolts) + " mV is above its high "
                  + std::to_string(range.highMillivolts) + " mV");
}

void checkInside(const MillivoltRange &range, const MillivoltRange &domain, const std::string &name)
{
  if (range.lowMillivolts < domain.lowMillivolts || range.highMillivolts > domain.highMillivolts)
    throw Failure(name + " " + std::to_string(range.lowMillivolts) + ".." + std::to_string(range.highMillivolts)
                  + " mV is outside the domain " + std::to_string(domain.lowMillivolts) + ".."
                  + std::to_string(domain.highMillivolts) + " mV");
}

void checkOnGrid(int millivolts, const MillivoltRange &domain, int step, const std::string &name)
{
  if ((millivolts - domain.lowMillivolts) % step != 0)
    throw Failure(name + " " + std::to_string(millivolts) + " mV is off the " + std::to_string(step)
                  + " mV grid from " + std::to_string(domain.lowMillivolts) + " mV");
}

// Probes each pair once and keeps the outcomes in the order first probed.
class Prober
{
public:
  Prober(const PairProbe &probe, int maximumRuns, std::vector<PairOutcome> &tried)
    : probe_(probe), maximumRuns_(maximumRuns), tried_(tried)
  {
  }

  const PairOutcome &run(const RailPair &pair)
  {
    // reuse an earlier outcome
    auto key = std::make_pair(pair.inputMillivolts, pair.outputMillivolts);
    auto found = index_.find(key);
    if (found != index_.end())
      return tried_[found->second];

    // refuse a run past the limit
    if (static_cast<int>(tried_.size()) >= maximumRuns_)
      throw Failure("voltage ranges: " + std::to_string(maximumRuns_) + " probe runs used up before "
                    + describe(pair));

    // run the probe and check its answer
    PairOutcome outcome = probe_(pair);
    if (!(outcome.pair == pair))
      throw Failure("voltage ranges: the probe asked for " + describe(pair) + " answered for "
                    + describe(outcome.pair));
    if (outcome.seen.empty())
      throw Failure("voltage ranges: the probe says nothing of what it saw at " + describe(pair));

    index_[key] = tried_.size();
    tried_.push_back(std::move(outcome));
    return tried_.back();
  }

private:
  const PairProbe &probe_;
  int maximumRuns_;
  std::vector<PairOutcome> &tried_;
  std::map<std::pair<int, int>, std::size_t> index_;
};

// Walks one end outward until a pair fails or the domain ends.
RangeEnd scanEnd(Prober &prober, const RangeSettings &settings, const std::string &name, bool input, int end,
                 int direction, int companion)
{
  RangeEnd result;
  result.name = name;
  result.millivolts = end;
  result.companionMillivolts = companion;
  const MillivoltRange &domain = input ? settings.inputDomain : settings.outputDomain;
  int edge = direction < 0 ? domain.lowMillivolts : domain.highMillivolts;
  result.atDomainEdge = end == edge;

  for (int value = end + direction * settings.stepMillivolts;
       direction < 0 ? value >= edge : value <= edge; value += direction * settings.stepMillivolts) {
    RailPair pair = input ? RailPair{value, companion} : RailPair{companion, value};
    const PairOutcome &outcome = prober.run(pair);
    if (!outcome.switches) {
      result.firstFailing = outcome;
      break;
    }
    result.passedOutside.push_back(outcome);
  }
  return result;
}

void writeOutcome(const PairOutcome &outcome, std::ostream &out)
{
  out << volts(outcome.pair.inputMillivolts) << " in, " << volts(outcome.pair.outputMillivolts) << " out, "
      << (outcome.switches ? "pass" : "FAIL") << ", " << outcome.seen;
}

}  // namespace

bool operator==(const RailPair &left, const RailPair &right)
{
  return left.inputMillivolts == right.inputMillivolts && left.outputMillivolts == right.outputMillivolts;
}

void checkRangeSettings(const RangeSettings &settings)
{
  // check the order of each range
  checkRange(settings.inputDomain, "input domain");
  checkRange(settings.outputDomain, "output domain");
  checkRange(settings.statedInput, "stated input range");
  checkRange(settings.statedOutput, "stated output range");

  // check the step and the run limit
  if (settings.stepMillivolts <= 0)
    throw Failure("step " + std::to_string(settings.stepMillivolts) + " mV is not positive");
  if (settings.maximumRuns < 1)
    throw Failure("maximum runs " + std::to_string(settings.maximumRuns) + " is below 1");

  // check the stated ranges against the domain
  checkInside(settings.statedInput, settings.inputDomain, "stated input range");
  checkInside(settings.statedOutput, settings.outputDomain, "stated output range");

  // check every end against its rail's grid
  int step = settings.stepMillivolts;
  checkOnGrid(settings.inputDomain.highMillivolts, settings.inputDomain, step, "input domain high");
  checkOnGrid(settings.outputDomain.highMillivolts, settings.outputDomain, step, "output domain high");
  checkOnGrid(settings.statedInput.lowMillivolts, settings.inputDomain, step, "stated input low");
  checkOnGrid(settings.statedInput.highMillivolts, settings.inputDomain, step, "stated input high");
  checkOnGrid(settings.statedOutput.lowMillivolts, settings.outputDomain, step, "stated output low");
  checkOnGrid(settings.statedOutput.highMillivolts, settings.outputDomain, step, "stated output high");
}

RangeProof proveRanges(const RangeSettings &settings, const PairProbe &probe)
{
  checkRangeSettings(settings);
  if (!probe)
    throw Failure("voltage ranges: no probe given");

  RangeProof proof;
  proof.input = settings.statedInput;
  proof.output = settings.statedOutput;
  Prober prober(probe, settings.maximumRuns, proof.tried);
  int step = settings.stepMillivolts;
  MillivoltRange &input = proof.input;
  MillivoltRange &output = proof.output;

  // narrow until the four extreme pairs switch or a range empties
  while (true) {
    const RailPair extremes[] = {{input.lowMillivolts, output.highMillivolts},
                                 {input.highMillivolts, output.lowMillivolts},
                                 {input.lowMillivolts, output.lowMillivolts},
                                 {input.highMillivolts, output.highMillivolts}};
    const PairOutcome *failing = nullptr;
    for (const RailPair &pair : extremes) {
      const PairOutcome &outcome = prober.run(pair);
      if (!outcome.switches) {
        failing = &outcome;
        break;
      }
    }
    if (!failing) {
      proof.proven = true;
      break;
    }

    // move the end the failing pair blames
    if (failing->pair.inputMillivolts == input.lowMillivolts)
      input.lowMillivolts += step;
    else if (failing->pair.outputMillivolts == output.lowMillivolts)
      output.lowMillivolts += step;
    else
      output.highMillivolts -= step;

    // stop on an empty range
    if (input.lowMillivolts > input.highMillivolts || output.lowMillivolts > output.highMillivolts) {
      std::string emptied = input.lowMillivolts > input.highMillivolts ? "input" : "output";
      proof.reason = "the " + emptied + " range emptied; the last failing pair was " + describe(failing->pair)
                   + ": " + failing->seen;
      return proof;
    }
  }

  // scan each end outward with the other rail at its hardest companion
  proof.ends.push_back(scanEnd(prober, settings, "input low", true, input.lowMillivolts, -1, output.highMillivolts));
  proof.ends.push_back(scanEnd(prober, settings, "input high", true, input.highMillivolts, 1, output.lowMillivolts));
  proof.ends.push_back(scanEnd(prober, settings, "output low", false, output.lowMillivolts, -1, input.highMillivolts));
  proof.ends.push_back(scanEnd(prober, settings, "output high", false, output.highMillivolts, 1, input.lowMillivolts));
  return proof;
}

void writeRangeProof(const RangeProof &proof, std::ostream &out)
{
  // write the claim
  if (proof.proven) {
    out << "input_voltage_range " << volts(proof.input.lowMillivolts) << " to " << volts(proof.input.highMillivolts)
        << "\n";
    out << "output_voltage_range " << volts(proof.output.lowMillivolts) << " to "
        << volts(proof.output.highMillivolts) << "\n";
  } else {
    out << "No ranges are claimed: " << proof.reason << "\n";
  }

  // write every tried pair
  out << "Tried pairs, " << proof.tried.size() << " in the order run:\n";
  for (const PairOutcome &outcome : proof.tried) {
    out << "  ";
    writeOutcome(outcome, out);
    out << "\n";
  }

  // write each end
  if (!proof.ends.empty())
    out << "Ends, scanned outward:\n";
  for (const RangeEnd &end : proof.ends) {
    out << "  " << end.name << " " << volts(end.millivolts) << " with the other rail at "
        << volts(end.companionMillivolts) << ": ";
    if (end.atDomainEdge)
      out << "at the domain's edge";
    else if (end.firstFailing) {
      out << "first failing ";
      writeOutcome(*end.firstFailing, out);
    } else
      out << "none within the domain";
    if (!end.passedOutside.empty())
      out << " (" << end.passedOutside.size() << (end.passedOutside.size() == 1 ? " pair" : " pairs")
          << " outside passed)";
    out << "\n";
  }
}

}  // namespace otpole
