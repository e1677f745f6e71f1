// Device accuracy study

#include "tables/AccuracyStudy.hh"

#include "common/Failure.hh"
#include "measure/SpiceRunner.hh"
#include "tables/Ngspice.hh"
#include "tables/RawFile.hh"
#include "tables/TableBuilder.hh"
#include "tables/TerminalCharge.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <random>

namespace otpole {

namespace {

std::string number(double value)
{
  char text[64];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::string frameNode(const std::string &node, bool pmos)
{
  return pmos ? node + "_m" : node;
}

// Diffusion of the full device: 0.26 um long beside the gate, the kit's single-contact length.
constexpr double diffusionLength = 0.26;

double diffusionArea(const Geometry &geometry) { return diffusionLength * geometry.width; }
double diffusionPerimeter(const Geometry &geometry) { return 2.0 * (diffusionLength + geometry.width); }

// Times of the transient charge steps: flat states between ramps of one nanosecond.
const double stateTimes[5] = {0.4e-9, 1.9e-9, 3.4e-9, 4.9e-9, 6.4e-9};
const char *const stepNames[4] = {"gate up", "diffusion up", "gate down", "diffusion down"};

struct StepState
{
  double gate;
  double diffusion;
};

std::array<StepState, 5> stepStates(double height)
{
  return {StepState{0.0, 0.0}, StepState{height, 0.0}, StepState{height, height}, StepState{0.0, height},
          StepState{0.0, -0.3}};
}

MeteredDevice studyDevice(const Geometry &geometry, int i, char kind)
{
  bool pmos = isPmosModel(geometry.model);
  MeteredDevice device;
  device.instance = std::string("x") + kind + std::to_string(i);
  device.geometry = geometry;
  device.bulk = "0";
  if (kind == 't') {
    device.gate = frameNode("tg", pmos);
    device.drain = device.source = frameNode("tj", pmos);
    device.meterGate = device.meterDrain = device.meterSource = device.meterBulk = true;
  } else {
    device.gate = frameNode("g", pmos);
    device.drain = frameNode("d", pmos);
    device.source = frameNode("s", pmos);
    device.meterDrain = device.meterBulk = true;
    device.meterGate = kind == 'm';
  }
  if (kind == 'm') {
    device.drainPerimeter = device.sourcePerimeter = geometry.width;
  } else {
    device.drainArea = device.sourceArea = diffusionArea(geometry);
    device.drainPerimeter = device.sourcePerimeter = diffusionPerimeter(geometry);
  }
  return device;
}

std::string current(const MeteredDevice &device, char terminal)
{
  return "i(" + ammeter(device, terminal) + ")";
}

std::string output(const MeteredDevice &device, const char *name)
{
  return modelInstance(device.instance, device.geometry.model) + "[" + name + "]";
}

std::string saveLines(const std::vector<std::string> &vectors)
{
  std::string text;
  for (const auto &vector : vectors)
    text += "save " + vector + "\n";
  return text;
}

std::string pwl(const std::array<StepState, 5> &states, bool gate)
{
  // hold each state for half a nanosecond, ramp for one
  std::string text;
  double t = 0.0;
  for (std::size_t s = 0; s < states.size(); ++s) {
    double level = gate ? states[s].gate : states[s].diffusion;
    if (s > 0) {
      double previous = gate ? states[s - 1].gate : states[s - 1].diffusion;
      text += " " + number(t) + " " + number(previous);
      t += 1e-9;
    }
    text += (s == 0 ? "" : " ") + number(t) + " " + number(level);
    t += 0.5e-9;
  }
  text += " " + number(t) + " " + number(gate ? states.back().gate : states.back().diffusion);
  return text;
}

// Running trapezoidal integral of a current between two times of a transient plot.
double chargeDrawn(const std::vector<double> &time, const std::vector<double> &current, double from, double to)
{
  auto value = [&](double t) {
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin() || upper == time.end())
      throw Failure("transient does not cover the charge-step times");
    std::size_t i = std::size_t(upper - time.begin()) - 1;
    double share = (t - time[i]) / (time[i + 1] - time[i]);
    return current[i] + share * (current[i + 1] - current[i]);
  };
  double total = 0.0;
  double previousTime = from;
  double previousCurrent = value(from);
  for (std::size_t i = 0; i < time.size(); ++i) {
    if (time[i] <= from)
      continue;
    double t = std::min(time[i], to);
    double c = t == time[i] ? current[i] : value(t);
    total += 0.5 * (previousCurrent + c) * (t - previousTime);
    previousTime = t;
    previousCurrent = c;
    if (time[i] >= to)
      break;
  }
  return total;
}

}  // namespace

double allowedError(double reference, double floor)
{
  return std::max(0.01 * std::fabs(reference), floor);
}

void WorstError::add(double reference, double estimate, double floor, const std::array<double, 3> &where)
{
  // judge one comparison; a non-finite figure is infinitely wrong
  double allowed = allowedError(reference, floor);
  double error = std::fabs(estimate - reference);
  double ratio;
  if (!std::isfinite(reference) || !std::isfinite(estimate) || !std::isfinite(floor))
    ratio = std::numeric_limits<double>::infinity();
  else if (allowed > 0.0)
    ratio = error / allowed;
  else
    ratio = error > 0.0 ? std::numeric_limits<double>::infinity() : 0.0;

  // keep the worst, and the first of equal ones
  ++count_;
  if (count_ == 1 || ratio > ratio_) {
    ratio_ = ratio;
    error_ = error;
    allowed_ = allowed;
    reference_ = reference;
    where_ = where;
  }
}

std::vector<std::array<double, 3>> studySample(const VoltageRange &range, double step, int count, std::uint64_t seed)
{
  if (count < 1)
    throw Failure("the study needs at least one bias point");
  if (!(range.high > range.low) || !(step > 0.0))
    throw Failure("the study needs a voltage range and a positive grid step");

  // tell whether a coordinate lies near a node of a grid through origin
  auto nearNode = [step](double coordinate, double origin) {
    double position = (coordinate - origin) / step;
    return std::fabs(position - std::round(position)) < 0.05;
  };

  // draw each point uniformly, again when a table coordinate falls near a node
  std::mt19937_64 engine(seed);
  auto uniform = [&]() { return double(engine() >> 11) * 0x1.0p-53; };
  std::vector<std::array<double, 3>> sample(count);
  for (auto &point : sample)
    for (int attempt = 0;; ++attempt) {
      if (attempt == 1000)
        throw Failure("cannot draw an off-grid bias point");
      for (double &coordinate : point)
        coordinate = range.low + (range.high - range.low) * uniform();
      double lower = std::min(point[1], point[2]);
      if (!nearNode(point[0], range.low) && !nearNode(std::fabs(point[1] - point[2]), 0.0)
          && !nearNode(lower, range.low))
        break;
    }
  return sample;
}

std::string formatStudy(const std::string &title, const std::vector<StudyFigure> &figures)
{
  std::string text = title + "\n";
  char line[512];
  std::snprintf(line, sizeof line, "%-44s %-22s %6s %11s %11s %11s %7s  %s\n", "geometry", "quantity", "count",
                "worst error", "allowed", "reference", "ratio", "where");
  text += line;
  for (const auto &figure : figures) {
    const WorstError &w = figure.worst;
    std::snprintf(line, sizeof line, "%-44s %-22s %6d %9.3e %-2s %8.3e %-2s %8.3e %-2s %7.3f  %s = (%.4f, %.4f, %.4f) %s\n",
                  figure.geometry.c_str(), figure.quantity.c_str(), w.count(), w.error(), figure.unit.c_str(),
                  w.allowed(), figure.unit.c_str(), w.reference(), figure.unit.c_str(), w.ratio(),
                  figure.coordinates.c_str(), w.where()[0], w.where()[1], w.where()[2],
                  w.passes() ? "" : "MISSES");
    text += line;
  }
  return text;
}

void checkStudy(const std::vector<StudyFigure> &figures)
{
  if (figures.empty())
    throw Failure("the accuracy study has no figures");
  std::string misses;
  for (const auto &figure : figures)
    if (!figure.worst.passes())
      misses += (misses.empty() ? "" : ", ") + figure.geometry + " " + figure.quantity;
  if (!misses.empty())
    throw Failure("device tables miss the accuracy bound: " + misses);
}

StudyReport runAccuracyStudy(const StudyRequest &request)
{
  double cpuStart = processCpuSeconds();
  const TableIdentity &identity = request.identity;
  checkProcess(identity.process);
  if (request.workers < 1)
    throw Failure("the accuracy study needs at least one worker");
  if (request.geometries.empty())
    throw Failure("the accuracy study was given no geometry");

  // load the tables to be judged
  TableSet tables(request.folder, identity);
  std::vector<Geometry> geometries;
  for (const auto &geometry : request.geometries)
    if (std::find(geometries.begin(), geometries.end(), geometry) == geometries.end())
      geometries.push_back(geometry);
  std::vector<const IntrinsicTable *> intrinsic;
  for (const auto &geometry : geometries)
    intrinsic.push_back(&tables.intrinsic(geometry));
  const UniformAxis &axis = intrinsic[0]->grid().axes()[0];
  VoltageRange range = intrinsic[0]->range();
  for (const auto *table : intrinsic)
    for (int a = 0; a < 3; ++a) {
      const UniformAxis &tableAxis = table->grid().axes()[a];
      const UniformAxis &firstAxis = intrinsic[0]->grid().axes()[a];
      if (tableAxis.start != firstAxis.start || tableAxis.step != firstAxis.step || tableAxis.count != firstAxis.count
          || table->range().low != range.low || table->range().high != range.high)
        throw Failure("the study needs every table on the same grid");
    }

  // draw the sample and share it among the workers
  if (range.low > studyLow || range.high < studyHigh)
    throw Failure("the tables do not cover the study's range");
  std::vector<std::array<double, 3>> sample = studySample(VoltageRange{studyLow, studyHigh}, axis.step,
                                                          request.samples, request.seed);
  int workers = std::min(request.workers, request.samples);
  std::printf("study %s: %zu geometries, %d off-grid points each, seed %llu, %d workers\n", identity.name().c_str(),
              geometries.size(), request.samples, static_cast<unsigned long long>(request.seed), workers);
  std::fflush(stdout);

  // list the devices and the vectors of each operating point
  std::string devices = "* Table devices, with diffusions that end at the gate edge\n";
  std::vector<std::string> opVectors = {"v(g)", "v(d)", "v(s)"};
  std::vector<std::string> tranVectors = {"v(tg)", "v(tj)"};
  for (std::size_t i = 0; i < geometries.size(); ++i) {
    MeteredDevice table = studyDevice(geometries[i], int(i), 'm');
    MeteredDevice full = studyDevice(geometries[i], int(i), 'f');
    MeteredDevice step = studyDevice(geometries[i], int(i), 't');
    devices += deviceLines(table) + deviceLines(full) + deviceLines(step);
    for (const auto &vector : {current(table, 'd'), current(table, 'b'), output(table, "qg"), output(table, "qd"),
                               output(table, "qs"), output(table, "qb"), output(table, "vgs"), output(table, "vds"),
                               output(table, "vbs"), current(full, 'd'), current(full, 'b')})
      opVectors.push_back(vector);
    for (char terminal : {'g', 'd', 's', 'b'})
      tranVectors.push_back(current(step, terminal));
  }

  // write one deck per worker
  std::array<StepState, 5> states = stepStates(request.onVoltage);
  std::string runFolder = request.folder + "/runs";
  makeFolder(runFolder);
  std::string deckFolder = request.deckFolder.empty() ? defaultTableDeckFolder() : request.deckFolder;
  std::string deckTemplate = readTextFile(deckFolder + "/study.sp");
  std::vector<SpiceJob> jobs;
  std::vector<std::string> rawFiles;
  std::vector<std::vector<int>> assigned(workers);
  for (int p = 0; p < request.samples; ++p)
    assigned[p % workers].push_back(p);
  for (int w = 0; w < workers; ++w) {
    std::string stem = "study_" + std::to_string(w);
    std::string raw = stem + ".raw";
    std::string commands = "delete all\n" + saveLines(opVectors);
    auto addOperatingPoint = [&](const std::array<double, 3> &point) {
      commands += "alter vg dc = " + number(point[0]) + "\nalter vd dc = " + number(point[1]) + "\nalter vs dc = "
          + number(point[2]) + "\nop\nwrite " + raw + "\ndestroy all\n";
    };
    if (w == 0)
      addOperatingPoint({request.onVoltage, request.onVoltage, 0.0});
    for (int p : assigned[w])
      addOperatingPoint(sample[p]);
    if (w == 0) {
      commands += "alter vg dc = 0\nalter vd dc = 0\nalter vs dc = 0\n";
      commands += "delete all\n" + saveLines(tranVectors) + "tran 1p 7n 0 1p\nwrite " + raw + "\ndestroy all\n";
    }
    std::string deck = fillTemplate(deckTemplate, {{"tables", identity.name()},
                                                   {"worker", std::to_string(w)},
                                                   {"library", request.library},
                                                   {"process", identity.process},
                                                   {"temperature", number(identity.temperature)},
                                                   {"gate_steps", pwl(states, true)},
                                                   {"diffusion_steps", pwl(states, false)},
                                                   {"devices", devices},
                                                   {"commands", commands}},
                                     {"devices", "commands"});
    writeTextFile(runFolder + "/" + stem + ".sp", deck);
    std::remove((runFolder + "/" + raw).c_str());
    jobs.push_back(SpiceJob{runFolder, stem + ".sp"});
    rawFiles.push_back(runFolder + "/" + raw);
  }

  // run the workers
  StudyReport report;
  for (const auto &result : runSpiceJobs(jobs, workers))
    report.ngspiceCpuSeconds += result.cpuSeconds;

  // set up the figures of every geometry
  const char *const quantities[8] = {"drain_current", "bulk_current", "gate_charge", "drain_charge",
                                     "source_charge", "bulk_charge", "full_drain_current", "full_bulk_current"};
  const char *const chargeSteps[4] = {"step_gate_charge", "step_drain_charge", "step_source_charge",
                                      "step_bulk_charge"};
  std::size_t count = geometries.size();
  std::vector<std::vector<StudyFigure>> figures(count);
  for (std::size_t i = 0; i < count; ++i) {
    std::string key = geometries[i].key();
    for (int q = 0; q < 8; ++q)
      figures[i].push_back(StudyFigure{key, quantities[q], (q < 2 || q > 5) ? "A" : "C", "(vgb, vdb, vsb)", {}});
    for (int q = 0; q < 4; ++q)
      figures[i].push_back(StudyFigure{key, chargeSteps[q], "C", "step, vgb, vdb=vsb", {}});
  }
  std::vector<double> onCurrent(count, 0.0);
  std::vector<std::array<double, 4>> chargeFloor(count);
  for (std::size_t i = 0; i < count; ++i)
    for (int q = 0; q < 4; ++q)
      chargeFloor[i][q] = 0.001 * intrinsic[i]->largestMagnitude(GateCharge + q);

  // read every operating point
  std::vector<RawPlot> tranPlots;
  std::vector<std::vector<std::array<double, 8>>> observations(count);
  std::vector<std::array<double, 3>> points;
  for (int w = 0; w < workers; ++w) {
    std::vector<RawPlot> plots = readRawFile(rawFiles[w]);
    std::size_t expected = assigned[w].size() + (w == 0 ? 2 : 0);
    if (plots.size() != expected)
      throw Failure(rawFiles[w] + " holds " + std::to_string(plots.size()) + " plots where "
                    + std::to_string(expected) + " were asked for");
    std::size_t first = w == 0 ? 1 : 0;
    for (std::size_t k = 0; k < plots.size(); ++k) {
      const RawPlot &plot = plots[k];
      if (w == 0 && k + 1 == plots.size()) {
        tranPlots.push_back(plot);
        continue;
      }
      bool onBias = w == 0 && k == 0;
      std::array<double, 3> point = onBias ? std::array<double, 3>{request.onVoltage, request.onVoltage, 0.0}
                                           : sample[assigned[w][k - first]];
      if (plot.points != 1 || std::fabs(plot.at(0, plot.column("v(g)")) - point[0]) > 1e-9
          || std::fabs(plot.at(0, plot.column("v(d)")) - point[1]) > 1e-9
          || std::fabs(plot.at(0, plot.column("v(s)")) - point[2]) > 1e-9)
        throw Failure(rawFiles[w] + ": operating point " + std::to_string(k) + " is not at the bias asked for");
      for (std::size_t i = 0; i < count; ++i) {
        MeteredDevice table = studyDevice(geometries[i], int(i), 'm');
        MeteredDevice full = studyDevice(geometries[i], int(i), 'f');
        auto value = [&](const std::string &name) { return plot.at(0, plot.column(name)); };
        double sign = intrinsic[i]->isPmos() ? -1.0 : 1.0;
        ReportedBias bias{value(output(table, "vgs")), value(output(table, "vds")), value(output(table, "vbs")),
                          value(output(table, "qg")),  value(output(table, "qd")),  value(output(table, "qs")),
                          value(output(table, "qb"))};
        std::array<double, 4> charges = terminalCharges(bias, intrinsic[i]->correction());
        if (onBias) {
          onCurrent[i] = std::fabs(value(current(table, 'd')));
          continue;
        }
        std::array<double, 8> observed{};
        observed[0] = value(current(table, 'd'));
        observed[1] = value(current(table, 'b'));
        for (int q = 0; q < 4; ++q)
          observed[2 + q] = sign * charges[q];
        observed[6] = value(current(full, 'd'));
        observed[7] = value(current(full, 'b'));
        observations[i].push_back(observed);
      }
      if (!onBias)
        points.push_back(point);
    }
  }
  if (tranPlots.size() != 1)
    throw Failure("the study lacks its transient");

  // compare each operating point with the tables
  for (std::size_t i = 0; i < count; ++i) {
    if (!(onCurrent[i] > 0.0))
      throw Failure(geometries[i].key() + " has no on-current to set the current floor");
    double currentFloor = 0.001 * onCurrent[i];
    double sign = intrinsic[i]->isPmos() ? -1.0 : 1.0;
    const JunctionModel &junction = tables.junction(geometries[i].model);
    double area = diffusionArea(geometries[i]);
    double perimeter = diffusionPerimeter(geometries[i]);
    for (std::size_t p = 0; p < points.size(); ++p) {
      const auto &observed = observations[i][p];
      std::array<double, 3> real = {sign * points[p][0], sign * points[p][1], sign * points[p][2]};
      MosfetEval eval;
      intrinsic[i]->evaluate(real[0], real[1], real[2], eval);
      JunctionEval drain, source;
      junction.evaluate(real[1], area, perimeter, geometries[i].width, drain);
      junction.evaluate(real[2], area, perimeter, geometries[i].width, source);
      figures[i][0].worst.add(observed[0], eval.drainCurrent, currentFloor, real);
      figures[i][1].worst.add(observed[1], eval.bulkCurrent, currentFloor, real);
      figures[i][2].worst.add(observed[2], eval.gateCharge, chargeFloor[i][0], real);
      figures[i][3].worst.add(observed[3], eval.drainCharge, chargeFloor[i][1], real);
      figures[i][4].worst.add(observed[4], eval.sourceCharge, chargeFloor[i][2], real);
      figures[i][5].worst.add(observed[5], eval.bulkCharge, chargeFloor[i][3], real);
      figures[i][6].worst.add(observed[6], eval.drainCurrent + drain.current, currentFloor, real);
      figures[i][7].worst.add(observed[7], eval.bulkCurrent - drain.current - source.current, currentFloor, real);
    }
  }

  // compare the charge steps of the full devices with the tables
  const RawPlot &tran = tranPlots[0];
  std::vector<double> time = tran.vector("time");
  for (std::size_t i = 0; i < count; ++i) {
    MeteredDevice step = studyDevice(geometries[i], int(i), 't');
    double sign = intrinsic[i]->isPmos() ? -1.0 : 1.0;
    const JunctionModel &junction = tables.junction(geometries[i].model);
    double area = diffusionArea(geometries[i]);
    double perimeter = diffusionPerimeter(geometries[i]);
    auto model = [&](const StepState &state) {
      double vg = sign * state.gate;
      double vj = sign * state.diffusion;
      MosfetEval eval;
      intrinsic[i]->evaluate(vg, vj, vj, eval);
      JunctionEval diffusion;
      junction.evaluate(vj, area, perimeter, geometries[i].width, diffusion);
      return std::array<double, 4>{eval.gateCharge, eval.drainCharge + diffusion.charge,
                                   eval.sourceCharge + diffusion.charge, eval.bulkCharge - 2 * diffusion.charge};
    };
    const char terminals[4] = {'g', 'd', 's', 'b'};
    for (int q = 0; q < 4; ++q) {
      std::vector<double> flow = tran.vector(current(step, terminals[q]));
      for (int s = 0; s < 4; ++s) {
        double drawn = chargeDrawn(time, flow, stateTimes[s], stateTimes[s + 1]);
        double predicted = model(states[s + 1])[q] - model(states[s])[q];
        figures[i][8 + q].worst.add(drawn, predicted, chargeFloor[i][q],
                                    {double(s + 1), sign * states[s + 1].gate, sign * states[s + 1].diffusion});
      }
    }
  }

  // print the figures and write them beside the tables
  for (auto &list : figures)
    for (auto &figure : list)
      report.figures.push_back(figure);
  report.ownCpuSeconds = processCpuSeconds() - cpuStart;
  char title[600];
  std::snprintf(title, sizeof title,
                "Device accuracy study of tables %s (process %s, %s C), grid step %s V, %d off-grid points per "
                "geometry drawn from %s V to %s V, seed %llu\nBound: 1%% of the ngspice value or 0.1%% of the on-current at |vgs| = |vds| = "
                "%s V (currents) or of the largest magnitude of the charge over the table (charges).\n"
                "Charge steps (%s, %s, %s, %s) are drawn by a device with AD = AS = %.2f W and PD = PS = 2 (W + %.2f) "
                "in a transient.\nngspice %.1f s of CPU, study %.1f s of CPU",
                identity.name().c_str(), identity.process.c_str(), number(identity.temperature).c_str(),
                number(axis.step).c_str(), request.samples, number(studyLow).c_str(), number(studyHigh).c_str(),
                static_cast<unsigned long long>(request.seed),
                number(request.onVoltage).c_str(), stepNames[0], stepNames[1], stepNames[2], stepNames[3],
                diffusionLength, diffusionLength, report.ngspiceCpuSeconds, report.ownCpuSeconds);
  std::string text = formatStudy(title, report.figures);
  std::fputs(text.c_str(), stdout);
  std::fflush(stdout);
  writeTextFile(request.folder + "/accuracy.txt", text);
  checkStudy(report.figures);
  return report;
}

}  // namespace otpole
