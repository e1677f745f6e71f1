// Device table sweeps

#include "tables/TableBuilder.hh"

#include "common/Failure.hh"
#include "measure/SpiceRunner.hh"
#include "tables/Ngspice.hh"
#include "tables/RawFile.hh"
#include "tables/TableFile.hh"
#include "tables/TerminalCharge.hh"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

namespace otpole {

namespace {

// Fine 1-D axes of the probes, a little wider than the tables need. The forward grid reaches
// vdb = 2 sweepHigh - sweepLow, so the overlap and gate-edge curves must reach that far too.
UniformAxis probeAxis(const char *name, double start, double stop)
{
  const double step = 0.005;
  return UniformAxis{name, start, step, int(std::lround((stop - start) / step)) + 1};
}

UniformAxis overlapAxis()
{
  return probeAxis("vgx", 2 * sweepLow - 2 * sweepHigh - 0.05, sweepHigh - sweepLow + 0.05);
}

UniformAxis edgeAxis()
{
  return probeAxis("vxb", sweepLow - 0.05, 2 * sweepHigh - sweepLow + 0.05);
}

UniformAxis junctionAxis(bool pmos)
{
  return probeAxis(pmos ? "vbd" : "vdb", sweepLow - 0.05, sweepHigh + 0.05);
}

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

struct Plan
{
  std::vector<Geometry> geometries;
  std::vector<bool> pmos;
  std::vector<std::string> models;
  std::map<std::string, double> modelLength;
  UniformAxis axis;       // gate and source
  UniformAxis drainAxis;  // vds, from 0
  std::vector<std::vector<int>> slices;  // gate-axis indices per worker
};

// Give a device diffusions that end at the gate edge: no area, and a perimeter equal to the width.
// The kit's models count the gate edge in PD (permod = 1), so PD = 0 would be a perimeter of minus
// the width, which BSIM4 adds as a negative sidewall charge under forward bias.
void setGateEdgeDiffusion(MeteredDevice &device)
{
  device.drainArea = device.sourceArea = 0.0;
  device.drainPerimeter = device.sourcePerimeter = device.geometry.width;
}

MeteredDevice mainDevice(const Plan &plan, int i)
{
  bool mirrored = plan.pmos[i];
  MeteredDevice device;
  device.instance = "xm" + std::to_string(i);
  device.geometry = plan.geometries[i];
  device.drain = frameNode("d", mirrored);
  device.gate = frameNode("g", mirrored);
  device.source = frameNode("s", mirrored);
  device.bulk = "0";
  device.meterDrain = device.meterGate = device.meterBulk = true;
  setGateEdgeDiffusion(device);
  return device;
}

MeteredDevice overlapProbe(const Plan &plan, int i)
{
  MeteredDevice device;
  device.instance = "xo" + std::to_string(i);
  device.geometry = plan.geometries[i];
  device.drain = device.source = device.bulk = "0";
  device.gate = frameNode("ov", plan.pmos[i]);
  return device;
}

MeteredDevice edgeProbe(const Plan &plan, int i)
{
  MeteredDevice device;
  device.instance = "xj" + std::to_string(i);
  device.geometry = plan.geometries[i];
  device.drain = device.gate = device.source = frameNode("jn", plan.pmos[i]);
  device.bulk = "0";
  setGateEdgeDiffusion(device);
  return device;
}

MeteredDevice junctionDevice(const Plan &plan, int model, int probe)
{
  const std::string &name = plan.models[model];
  const JunctionProbe &geometry = junctionProbes()[probe];
  MeteredDevice device;
  device.instance = "xk" + std::to_string(model) + "_" + std::to_string(probe);
  device.geometry = Geometry{name, geometry.width, plan.modelLength.at(name), 1};
  // tie the gate to the diffusion so that no channel current joins the junction current
  // With the gate at ground, a forward-biased source junction shifts the internal source by
  // microvolts, and the conducting channel then carries nanoamperes into the drain meter.
  device.drain = device.gate = device.source = frameNode("jn", isPmosModel(name));
  device.bulk = "0";
  device.drainArea = geometry.area;
  device.drainPerimeter = geometry.perimeter;
  device.meterDrain = true;

  // measure the junction alone
  // The kit's wrapper puts rsh times nrd (0.14 / W squares) and the rbodymod = 1 network in series
  // with the junction. At ss and 100 C their drop cut a probe's current at 0.65 V forward by a fifth,
  // which made the probes disagree with any split into area, perimeter and gate edge.
  device.noDiffusionResistance = true;
  return device;
}

std::string deckDevices(const Plan &plan)
{
  std::string text = "* Table devices, with diffusions that end at the gate edge\n";
  for (std::size_t i = 0; i < plan.geometries.size(); ++i)
    text += deviceLines(mainDevice(plan, int(i)));
  text += "\n* Overlap and gate-edge junction probes\n";
  for (std::size_t i = 0; i < plan.geometries.size(); ++i)
    text += deviceLines(overlapProbe(plan, int(i))) + deviceLines(edgeProbe(plan, int(i)));
  text += "\n* Junction probes of each model\n";
  for (std::size_t m = 0; m < plan.models.size(); ++m)
    for (std::size_t c = 0; c < junctionProbes().size(); ++c)
      text += deviceLines(junctionDevice(plan, int(m), int(c)));
  return text;
}

std::string saveLine(const std::vector<std::string> &vectors)
{
  std::string text;
  for (const auto &vector : vectors)
    text += "save " + vector + "\n";
  return text;
}

std::string probe(const MeteredDevice &device, const char *output)
{
  return modelInstance(device.instance, device.geometry.model) + "[" + output + "]";
}

// Short the body resistance network of every junction probe, since nrd = 0 cannot reach it.
// BSIM4 holds a body conductance at 1000 S or below, so 1 mOhm is the firmest short it takes.
std::string junctionBodyShorts(const Plan &plan)
{
  std::string text;
  for (std::size_t m = 0; m < plan.models.size(); ++m)
    for (std::size_t c = 0; c < junctionProbes().size(); ++c)
      for (const char *resistance : {"rbdb", "rbsb", "rbpb", "rbpd", "rbps"})
        text += "alter " + probe(junctionDevice(plan, int(m), int(c)), resistance) + " = 1e-3\n";
  return text;
}

std::vector<std::string> mainVectors(const Plan &plan, int i)
{
  MeteredDevice device = mainDevice(plan, i);
  std::vector<std::string> vectors = {"i(" + ammeter(device, 'd') + ")", "i(" + ammeter(device, 'b') + ")",
                                      "i(" + ammeter(device, 'g') + ")"};
  for (const char *output : {"qg", "qd", "qs", "qb", "vgs", "vds", "vbs"})
    vectors.push_back(probe(device, output));
  return vectors;
}

std::string workerCommands(const Plan &plan, int worker, const std::string &rawName)
{
  std::string text;
  std::size_t count = plan.geometries.size();

  // sweep the overlap and junction probes once, in the first worker
  if (worker == 0) {
    std::vector<std::string> vectors = {"v(ov)"};
    for (std::size_t i = 0; i < count; ++i)
      for (const char *output : {"cgdo", "cgso", "cgbo"})
        vectors.push_back(probe(overlapProbe(plan, int(i)), output));
    UniformAxis ov = overlapAxis();
    text += "delete all\n" + saveLine(vectors);
    text += "dc vov " + number(ov.start) + " " + number(ov.stop()) + " " + number(ov.step) + "\n";
    text += "write " + rawName + "\ndestroy all\n";

    vectors = {"v(jn)"};
    for (std::size_t i = 0; i < count; ++i)
      for (const char *output : {"capbd", "capbs"})
        vectors.push_back(probe(edgeProbe(plan, int(i)), output));
    for (std::size_t m = 0; m < plan.models.size(); ++m)
      for (std::size_t c = 0; c < junctionProbes().size(); ++c) {
        MeteredDevice device = junctionDevice(plan, int(m), int(c));
        vectors.push_back("i(" + ammeter(device, 'd') + ")");
        vectors.push_back(probe(device, "capbd"));
      }
    UniformAxis jn = edgeAxis();
    text += junctionBodyShorts(plan);
    text += "delete all\n" + saveLine(vectors);
    text += "dc vjn " + number(jn.start) + " " + number(jn.stop()) + " " + number(jn.step) + "\n";
    text += "write " + rawName + "\ndestroy all\n";
  }

  // sweep vds and the source for each gate slice of this worker
  std::vector<std::string> vectors = {"v(g)", "v(d)", "v(s)"};
  for (std::size_t i = 0; i < count; ++i)
    for (const auto &vector : mainVectors(plan, int(i)))
      vectors.push_back(vector);
  text += "delete all\n" + saveLine(vectors);
  const UniformAxis &a = plan.axis;
  const UniformAxis &y = plan.drainAxis;
  std::string inner = number(y.start) + " " + number(y.stop()) + " " + number(y.step);
  std::string outer = number(a.start) + " " + number(a.stop()) + " " + number(a.step);
  for (int slice : plan.slices[worker]) {
    text += "alter vg dc = " + number(a.at(slice)) + "\n";
    text += "dc vds " + inner + " vs " + outer + "\n";
    text += "write " + rawName + "\ndestroy all\n";
  }
  return text;
}

// Throw unless a sweep column holds exactly the axis values.
void checkSweepColumn(const RawPlot &plot, const std::string &name, const UniformAxis &axis, const std::string &where)
{
  if (plot.points != axis.count)
    throw Failure(where + ": ngspice gave " + std::to_string(plot.points) + " points of " + name + " where "
                  + std::to_string(axis.count) + " were asked for");
  int column = plot.column(name);
  for (int p = 0; p < plot.points; ++p)
    if (std::fabs(plot.at(p, column) - axis.at(p)) > 1e-9)
      throw Failure(where + ": sweep of " + name + " is off its grid at point " + std::to_string(p));
}

std::vector<double> interleave(const std::vector<std::vector<double>> &columns)
{
  std::vector<double> values;
  values.reserve(columns.size() * columns[0].size());
  for (std::size_t p = 0; p < columns[0].size(); ++p)
    for (const auto &column : columns)
      values.push_back(column[p]);
  return values;
}

// Bound of a decomposition check: 1% of the value or 0.1% of the largest magnitude.
void checkAgreement(const std::vector<double> &actual, const std::vector<double> &predicted, const std::string &what)
{
  double largest = 0.0;
  for (double value : actual)
    largest = std::max(largest, std::fabs(value));
  for (std::size_t p = 0; p < actual.size(); ++p) {
    double allowed = std::max(0.01 * std::fabs(actual[p]), 0.001 * largest);
    if (std::fabs(actual[p] - predicted[p]) > allowed) {
      char text[200];
      std::snprintf(text, sizeof text, " at point %zu: %.6g against %.6g predicted", p, actual[p], predicted[p]);
      throw Failure(what + " does not follow the area, perimeter and gate-edge decomposition" + text);
    }
  }
}

// Split one model's probe sweeps into area, perimeter and gate-edge parts.
HermiteCurve junctionCurve(const RawPlot &plot, const Plan &plan, int model)
{
  bool pmos = isPmosModel(plan.models[model]);
  double sign = pmos ? -1.0 : 1.0;
  UniformAxis axis = junctionAxis(pmos);
  const auto &probes = junctionProbes();

  // read each probe's current and integrate its capacitance over the junction range
  std::vector<std::vector<double>> current, charge;
  for (std::size_t c = 0; c < probes.size(); ++c) {
    MeteredDevice device = junctionDevice(plan, model, int(c));
    std::vector<double> i = plot.vector("i(" + ammeter(device, 'd') + ")");
    std::vector<double> q = integrateFromZero(edgeAxis(), plot.vector(probe(device, "capbd")));
    i.resize(axis.count);
    q.resize(axis.count);
    for (double &value : i)
      value *= sign;
    current.push_back(i);
    charge.push_back(q);
  }

  // solve the three instances at the first width for area, perimeter and the rest
  double firstWidth = probes[1].width;
  double secondWidth = probes[4].width;
  Eigen::Matrix3d system;
  for (int r = 0; r < 3; ++r)
    system.row(r) << probes[1 + r].area, probes[1 + r].perimeter - firstWidth, 1.0;
  Eigen::Matrix3d inverse = system.inverse();
  int n = axis.count;
  std::vector<std::vector<double>> parts(JunctionQuantityCount, std::vector<double>(n));
  std::vector<double> predictedCurrent(n), predictedCharge(n), zeroCharge(n), edgeCharge(n);
  const JunctionProbe &check = probes[5];
  for (int p = 0; p < n; ++p) {
    Eigen::Vector3d currentParts = inverse * Eigen::Vector3d(current[1][p], current[2][p], current[3][p]);
    Eigen::Vector3d chargeParts = inverse * Eigen::Vector3d(charge[1][p], charge[2][p], charge[3][p]);

    // separate the gate edge from gmin with the second width
    double edge = (current[4][p] - probes[4].area * currentParts[0]
                   - (probes[4].perimeter - secondWidth) * currentParts[1] - currentParts[2])
        / (secondWidth - firstWidth);
    double gmin = currentParts[2] - firstWidth * edge;
    parts[AreaCurrent][p] = currentParts[0];
    parts[PerimeterCurrent][p] = currentParts[1];
    parts[GateEdgeCurrent][p] = edge;
    parts[ZeroGeometryCurrent][p] = current[0][p] - gmin;
    parts[AreaCharge][p] = chargeParts[0];
    parts[PerimeterCharge][p] = chargeParts[1];

    // predict the check instance and the zero-geometry charge
    double checkPerimeter = check.perimeter - check.width;
    predictedCurrent[p] = check.area * currentParts[0] + checkPerimeter * currentParts[1] + check.width * edge + gmin;
    predictedCharge[p] = check.area * chargeParts[0] + checkPerimeter * chargeParts[1]
        + check.width * chargeParts[2] / firstWidth;
    zeroCharge[p] = charge[0][p];
    edgeCharge[p] = chargeParts[2];
  }
  checkAgreement(current[5], predictedCurrent, plan.models[model] + " junction current");
  checkAgreement(charge[5], predictedCharge, plan.models[model] + " junction charge");
  checkAgreement(zeroCharge, edgeCharge, plan.models[model] + " gate-edge junction charge");
  return HermiteCurve(axis, JunctionQuantityCount, interleave(parts));
}

ChargeCorrection chargeCorrection(const RawPlot &overlapPlot, const RawPlot &edgePlot, const Plan &plan, int i)
{
  ChargeCorrection correction;
  UniformAxis ov = overlapAxis();
  MeteredDevice overlap = overlapProbe(plan, i);
  correction.overlap = HermiteCurve(ov, 2,
                                    interleave({integrateFromZero(ov, overlapPlot.vector(probe(overlap, "cgdo"))),
                                                integrateFromZero(ov, overlapPlot.vector(probe(overlap, "cgso")))}));
  int zero = int(std::lround(-ov.start / ov.step));
  correction.gateBulkOverlap = overlapPlot.vector(probe(overlap, "cgbo"))[zero];

  UniformAxis edge = edgeAxis();
  MeteredDevice probeDevice = edgeProbe(plan, i);
  correction.gateEdge = HermiteCurve(edge, 2,
                                     interleave({integrateFromZero(edge, edgePlot.vector(probe(probeDevice, "capbd"))),
                                                 integrateFromZero(edge, edgePlot.vector(probe(probeDevice, "capbs")))}));
  return correction;
}

// Throw unless drain and source are interchangeable where vds = 0, as the fold needs.
// There the drain current must equal the source current and the drain charge the source charge.
void checkFold(const std::vector<double> &values, int n, const Geometry &geometry)
{
  double largestCurrent = 0.0, largestCharge = 0.0;
  for (std::size_t i = 0; i < values.size(); i += IntrinsicQuantityCount) {
    largestCurrent = std::max(largestCurrent, std::fabs(values[i + DrainCurrent]));
    largestCharge = std::max({largestCharge, std::fabs(values[i + DrainCharge]), std::fabs(values[i + SourceCharge])});
  }
  for (int g = 0; g < n; ++g)
    for (int s = 0; s < n; ++s) {
      const double *node = &values[((std::size_t(g) * n) * n + s) * IntrinsicQuantityCount];
      double drain = node[DrainCurrent];
      double source = -(node[DrainCurrent] + node[BulkCurrent]);
      if (std::fabs(drain - source) > 1e-6 * largestCurrent
          || std::fabs(node[DrainCharge] - node[SourceCharge]) > 1e-6 * largestCharge)
        throw Failure(geometry.key() + " is not symmetric in drain and source at vds = 0, so its table cannot be folded");
    }
}

// Columns of one geometry inside a slice plot.
struct SliceColumns
{
  int drainCurrent, bulkCurrent, gateCurrent, qg, qd, qs, qb, vgs, vds, vbs;
};

SliceColumns sliceColumns(const RawPlot &plot, const Plan &plan, int i)
{
  std::vector<int> found;
  for (const auto &name : mainVectors(plan, i))
    found.push_back(plot.column(name));
  return SliceColumns{found[0], found[1], found[2], found[3], found[4],
                      found[5], found[6], found[7], found[8], found[9]};
}

}  // namespace

const std::vector<JunctionProbe> &junctionProbes()
{
  static const std::vector<JunctionProbe> probes = {
      {1.0, 0.0, 1.0}, {1.0, 1.0, 1.0}, {1.0, 0.5, 5.0}, {1.0, 2.0, 2.5}, {2.0, 1.0, 2.0}, {2.0, 0.5, 5.0}};
  return probes;
}

UniformAxis sweepAxis(const std::string &name, double step)
{
  double intervals = (sweepHigh - sweepLow) / step;
  if (!(step > 0.0) || std::fabs(intervals - std::round(intervals)) > 1e-9)
    throw Failure("grid step " + number(step) + " V does not divide the sweep range");
  return UniformAxis{name, sweepLow, step, int(std::lround(intervals)) + 1};
}

Geometry parseGeometry(const std::string &text)
{
  std::vector<std::string> parts;
  std::size_t start = 0;
  while (true) {
    std::size_t colon = text.find(':', start);
    parts.push_back(text.substr(start, colon == std::string::npos ? std::string::npos : colon - start));
    if (colon == std::string::npos)
      break;
    start = colon + 1;
  }
  if (parts.size() < 3 || parts.size() > 4 || parts[0].empty())
    throw Failure("geometry '" + text + "' is not model:w:l[:nf]");
  Geometry geometry;
  geometry.model = parts[0];
  try {
    std::size_t used = 0;
    geometry.width = std::stod(parts[1], &used);
    if (used != parts[1].size())
      throw Failure("");
    geometry.length = std::stod(parts[2], &used);
    if (used != parts[2].size())
      throw Failure("");
    if (parts.size() == 4) {
      geometry.fingers = std::stoi(parts[3], &used);
      if (used != parts[3].size())
        throw Failure("");
    }
  } catch (const std::exception &) {
    throw Failure("geometry '" + text + "' has a garbled number");
  }
  if (!(geometry.width > 0.0) || !(geometry.length > 0.0) || geometry.fingers < 1)
    throw Failure("geometry '" + text + "' has a width, length or finger count out of range");
  isPmosModel(geometry.model);
  return geometry;
}

void checkProcess(const std::string &process)
{
  if (process != "tt" && process != "ss" && process != "ff")
    throw Failure("process '" + process + "' is not tt, ss or ff");
}

std::pair<double, double> checkStorage(int pointsPerAxis, int geometryCount, int workers)
{
  double points = double(pointsPerAxis) * pointsPerAxis * pointsPerAxis;
  double perGeometry = points * IntrinsicQuantityCount * sizeof(double);
  if (perGeometry > tableBytesPerGeometry)
    throw Failure("a table of " + std::to_string(pointsPerAxis) + " points per axis needs "
                  + number(perGeometry / 1e6) + " MB, over the limit of " + number(tableBytesPerGeometry / 1e6)
                  + " MB per geometry");

  // count the raw output of the busiest worker: three node voltages and ten vectors per geometry
  double slices = std::ceil(double(pointsPerAxis) / std::max(1, std::min(workers, pointsPerAxis)));
  double perWorker = slices * pointsPerAxis * pointsPerAxis * (4.0 + 10.0 * geometryCount) * sizeof(double);
  if (perWorker > tableBytesPerWorker)
    throw Failure("each worker would write " + number(perWorker / 1e6) + " MB, over the limit of "
                  + number(tableBytesPerWorker / 1e6) + " MB; use more workers");
  return {perGeometry, perWorker};
}

TableBuildReport buildTables(const TableBuildRequest &request)
{
  double cpuStart = processCpuSeconds();
  const TableIdentity &identity = request.identity;
  checkProcess(identity.process);
  if (!std::isfinite(identity.temperature))
    throw Failure("the table sweep needs a finite temperature");
  if (request.workers < 1)
    throw Failure("the table sweep needs at least one worker");
  if (request.geometries.empty())
    throw Failure("the table sweep was given no geometry");

  // plan the distinct geometries and models
  Plan plan;
  std::set<Geometry> distinct(request.geometries.begin(), request.geometries.end());
  for (const auto &geometry : distinct) {
    if (!(geometry.width > 0.0) || !(geometry.length > 0.0) || geometry.fingers < 1)
      throw Failure("geometry " + geometry.key() + " has a width, length or finger count out of range");
    plan.geometries.push_back(geometry);
    plan.pmos.push_back(isPmosModel(geometry.model));
    auto found = plan.modelLength.find(geometry.model);
    if (found == plan.modelLength.end()) {
      plan.models.push_back(geometry.model);
      plan.modelLength[geometry.model] = geometry.length;
    } else {
      found->second = std::min(found->second, geometry.length);
    }
  }
  plan.axis = sweepAxis("v", request.step);
  plan.drainAxis = UniformAxis{"vds", 0.0, plan.axis.step, plan.axis.count};
  int n = plan.axis.count;
  int workers = std::min(request.workers, n);
  auto storage = checkStorage(n, int(plan.geometries.size()), workers);

  // share the gate slices out among the workers
  plan.slices.assign(workers, {});
  for (int k = 0; k < n; ++k)
    plan.slices[k % workers].push_back(k);
  std::printf("tables %s: %zu geometries, %zu models, %d points per axis, %.1f MB per geometry, %d workers\n",
              identity.name().c_str(), plan.geometries.size(), plan.models.size(), n, storage.first / 1e6, workers);
  std::fflush(stdout);

  // write one deck per worker
  std::string runFolder = request.folder + "/runs";
  makeFolder(runFolder);
  std::string deckFolder = request.deckFolder.empty() ? defaultTableDeckFolder() : request.deckFolder;
  std::string deckTemplate = readTextFile(deckFolder + "/sweep.sp");
  std::string devices = deckDevices(plan);
  std::vector<SpiceJob> jobs;
  std::vector<std::string> rawFiles;
  for (int w = 0; w < workers; ++w) {
    std::string stem = "sweep_" + std::to_string(w);
    std::string deck = fillTemplate(deckTemplate, {{"tables", identity.name()},
                                                   {"worker", std::to_string(w)},
                                                   {"library", request.library},
                                                   {"process", identity.process},
                                                   {"temperature", number(identity.temperature)},
                                                   {"devices", devices},
                                                   {"commands", workerCommands(plan, w, stem + ".raw")}},
                                     {"devices", "commands"});
    writeTextFile(runFolder + "/" + stem + ".sp", deck);
    std::remove((runFolder + "/" + stem + ".raw").c_str());
    jobs.push_back(SpiceJob{runFolder, stem + ".sp"});
    rawFiles.push_back(runFolder + "/" + stem + ".raw");
  }

  // run the workers
  TableBuildReport report;
  report.pointsPerAxis = n;
  report.bytesPerGeometry = storage.first;
  report.bytesPerWorker = storage.second;
  for (const auto &result : runSpiceJobs(jobs, workers))
    report.ngspiceCpuSeconds += result.cpuSeconds;
  double assemblyStart = processCpuSeconds();

  // read the probe sweeps of the first worker
  RawReader firstReader(rawFiles[0]);
  RawPlot overlapPlot, edgePlot;
  if (!firstReader.next(overlapPlot) || !firstReader.next(edgePlot))
    throw Failure(rawFiles[0] + " lacks the probe sweeps");
  checkSweepColumn(overlapPlot, "v(ov)", overlapAxis(), rawFiles[0]);
  checkSweepColumn(edgePlot, "v(jn)", edgeAxis(), rawFiles[0]);
  std::vector<ChargeCorrection> corrections;
  for (std::size_t i = 0; i < plan.geometries.size(); ++i)
    corrections.push_back(chargeCorrection(overlapPlot, edgePlot, plan, int(i)));
  std::vector<HermiteCurve> junctions;
  for (std::size_t m = 0; m < plan.models.size(); ++m)
    junctions.push_back(junctionCurve(edgePlot, plan, int(m)));

  // fill the 3-D tables slice by slice
  std::size_t nodes = std::size_t(n) * n * n;
  std::vector<std::vector<double>> values(plan.geometries.size(), std::vector<double>(nodes * IntrinsicQuantityCount));
  std::vector<double> largestDrain(plan.geometries.size(), 0.0), largestGate(plan.geometries.size(), 0.0);
  std::vector<bool> filled(n, false);
  for (int w = 0; w < workers; ++w) {
    RawReader reader(rawFiles[w]);
    RawPlot plot;
    if (w == 0 && (!reader.next(plot) || !reader.next(plot)))
      throw Failure(rawFiles[0] + " lacks the probe sweeps");
    std::size_t expected = plan.slices[w].size();
    std::size_t seen = 0;
    while (reader.next(plot)) {
      // identify the slice and check its grid
      if (plot.points != n * n)
        throw Failure(rawFiles[w] + ": a slice has " + std::to_string(plot.points) + " points where "
                      + std::to_string(n * n) + " were asked for");
      int gateColumn = plot.column("v(g)"), drainColumn = plot.column("v(d)"), sourceColumn = plot.column("v(s)");
      double gate = plot.at(0, gateColumn);
      int slice = int(std::lround((gate - plan.axis.start) / plan.axis.step));
      if (slice < 0 || slice >= n || std::fabs(plan.axis.at(slice) - gate) > 1e-9 || filled[slice])
        throw Failure(rawFiles[w] + ": a slice at gate " + number(gate) + " V is off the grid or repeated");
      filled[slice] = true;
      ++seen;
      for (int p = 0; p < plot.points; ++p)
        if (std::fabs(plot.at(p, drainColumn) - plot.at(p, sourceColumn) - plan.drainAxis.at(p % n)) > 1e-9
            || std::fabs(plot.at(p, sourceColumn) - plan.axis.at(p / n)) > 1e-9
            || std::fabs(plot.at(p, gateColumn) - gate) > 1e-9)
          throw Failure(rawFiles[w] + ": slice at gate " + number(gate) + " V is off its grid at point "
                        + std::to_string(p));

      // convert each point to the n-type frame and the terminal charges
      for (std::size_t i = 0; i < plan.geometries.size(); ++i) {
        SliceColumns columns = sliceColumns(plot, plan, int(i));
        double sign = plan.pmos[i] ? -1.0 : 1.0;
        for (int p = 0; p < plot.points; ++p) {
          ReportedBias bias{plot.at(p, columns.vgs), plot.at(p, columns.vds), plot.at(p, columns.vbs),
                            plot.at(p, columns.qg),  plot.at(p, columns.qd),  plot.at(p, columns.qs),
                            plot.at(p, columns.qb)};
          std::array<double, 4> charges = terminalCharges(bias, corrections[i]);
          std::size_t node = (std::size_t(slice) * n + p % n) * n + p / n;
          double *out = &values[i][node * IntrinsicQuantityCount];
          out[DrainCurrent] = sign * plot.at(p, columns.drainCurrent);
          out[BulkCurrent] = sign * plot.at(p, columns.bulkCurrent);
          out[GateCharge] = charges[0];
          out[DrainCharge] = charges[1];
          out[SourceCharge] = charges[2];
          out[BulkCharge] = charges[3];
          largestDrain[i] = std::max(largestDrain[i], std::fabs(out[DrainCurrent]));
          largestGate[i] = std::max(largestGate[i], std::fabs(plot.at(p, columns.gateCurrent)));
        }
      }
    }
    if (seen != expected)
      throw Failure(rawFiles[w] + " holds " + std::to_string(seen) + " slices where " + std::to_string(expected)
                    + " were asked for");
  }
  for (int k = 0; k < n; ++k)
    if (!filled[k])
      throw Failure("no worker swept the gate slice at " + number(plan.axis.at(k)) + " V");

  // write the tables
  for (std::size_t i = 0; i < plan.geometries.size(); ++i) {
    // refuse a gate current that the table would drop
    // The table holds no gate current, so it must stay below 1% of the study's current floor.
    if (largestGate[i] > 1e-5 * largestDrain[i])
      throw Failure(plan.geometries[i].key() + " draws gate current of " + number(largestGate[i])
                    + " A, which the table cannot hold");
    checkFold(values[i], n, plan.geometries[i]);
    std::array<UniformAxis, 3> axes = {plan.axis, plan.drainAxis, plan.axis};
    const char *nmos[3] = {"vgb", "vds", "vsb"};
    const char *pmos[3] = {"vbg", "vsd", "vbs"};
    for (int a = 0; a < 3; ++a)
      axes[a].name = plan.pmos[i] ? pmos[a] : nmos[a];
    IntrinsicTable table(plan.geometries[i], HermiteGrid3(axes, IntrinsicQuantityCount, std::move(values[i])),
                         corrections[i], VoltageRange{sweepLow, sweepHigh});
    std::string path = intrinsicTablePath(request.folder, plan.geometries[i]);
    writeTableFile(path, table.toFile(identity));
    report.files.push_back(path);
    std::printf("wrote %s\n", path.c_str());
  }
  for (std::size_t m = 0; m < plan.models.size(); ++m) {
    if (request.keptJunctions.count(plan.models[m]))
      continue;
    JunctionTable table(plan.models[m], junctions[m], VoltageRange{sweepLow, sweepHigh});
    std::string path = junctionTablePath(request.folder, plan.models[m]);
    writeTableFile(path, table.toFile(identity));
    report.files.push_back(path);
    std::printf("wrote %s\n", path.c_str());
  }

  // drop the raw output unless asked to keep it
  if (!request.keepRawFiles)
    for (const auto &raw : rawFiles)
      std::remove(raw.c_str());
  report.assemblyCpuSeconds = processCpuSeconds() - assemblyStart;
  std::printf("tables %s: ngspice %.1f s of CPU, assembly %.1f s of CPU, setup %.1f s of CPU\n",
              identity.name().c_str(), report.ngspiceCpuSeconds, report.assemblyCpuSeconds,
              assemblyStart - cpuStart);
  std::fflush(stdout);
  return report;
}

}  // namespace otpole
