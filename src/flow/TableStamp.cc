// Stamp of a corner's device tables

#include "flow/TableStamp.hh"

#include "common/Failure.hh"
#include "flow/CellSetup.hh"
#include "measure/SpiceRunner.hh"
#include "tables/AccuracyStudy.hh"
#include "tables/DeviceTables.hh"
#include "tables/ModelFiles.hh"
#include "tables/Ngspice.hh"
#include "tables/TableBuilder.hh"

#include <algorithm>
#include <filesystem>
#include <set>
#include <sstream>

namespace otpole {

namespace {

namespace fs = std::filesystem;

const std::string geometryPrefix = "geometry ";

// A geometry in the form that parseGeometry reads, model:w:l:nf.
std::string geometryText(const Geometry &geometry)
{
  std::ostringstream text;
  text.precision(12);
  text << geometry.model << ":" << geometry.width << ":" << geometry.length << ":" << geometry.fingers;
  return text.str();
}

}  // namespace

std::string tableStampPath(const std::string &folder)
{
  return folder + "/tables.stamp";
}

std::vector<StampItem> tableInputs(const Corner &corner)
{
  StampRecord record;
  record.addText("process", corner.process);
  std::ostringstream temperature;
  temperature << corner.temperature;
  record.addText("temperature", temperature.str());
  for (const auto &file : modelFiles(modelLibraryPath(), corner.process))
    record.addFile("model file " + file, file);
  record.addText("ngspice version", spiceVersion());

  // take the deck templates in name order
  std::vector<std::string> decks;
  for (const auto &file : fs::directory_iterator(defaultTableDeckFolder()))
    if (file.is_regular_file())
      decks.push_back(file.path().string());
  std::sort(decks.begin(), decks.end());
  for (const auto &deck : decks)
    record.addFile("table deck " + deck, deck);

  // take the grid and the study's sample
  std::ostringstream settings;
  StudyRequest study;
  settings << "grid step " << TableBuildRequest{}.step << " V from " << sweepLow << " V to " << sweepHigh
           << " V; study of " << study.samples << " points a geometry, seed " << study.seed << ", from " << studyLow
           << " V to " << studyHigh << " V";
  record.addText("table settings", settings.str());
  return record.inputs;
}

std::map<std::string, Geometry> coveredGeometries(const std::string &stamp, const std::vector<StampItem> &inputs,
                                                  std::string &reason)
{
  std::optional<StampRecord> stored = storedStamp(stamp, reason);
  if (!stored)
    return {};

  // split the stored geometries from the other inputs
  std::map<std::string, Geometry> covered;
  std::vector<StampItem> others;
  try {
    for (const auto &item : stored->inputs) {
      if (item.name.compare(0, geometryPrefix.size(), geometryPrefix) != 0) {
        others.push_back(item);
        continue;
      }
      Geometry geometry = parseGeometry(item.name.substr(geometryPrefix.size()));
      covered[geometry.key()] = geometry;
    }
  } catch (const Failure &failure) {
    reason = std::string("its stamp names a geometry that does not read (") + failure.what() + ")";
    return {};
  }

  // judge the other inputs and the tables on disk
  stored->inputs = others;
  StampVerdict verdict = judgeRecord(*stored, inputs);
  if (!verdict.current) {
    reason = verdict.reason;
    return {};
  }
  return covered;
}

void writeTableStamp(const std::string &folder, const std::string &corner, const std::vector<StampItem> &inputs,
                     const std::map<std::string, Geometry> &geometries)
{
  StampRecord record;
  record.inputs = inputs;
  std::set<std::string> models;
  for (const auto &[key, geometry] : geometries) {
    record.addText(geometryPrefix + geometryText(geometry), key);
    record.addOutput(intrinsicTablePath(folder, geometry));
    models.insert(geometry.model);
  }
  for (const auto &model : models)
    record.addOutput(junctionTablePath(folder, model));
  record.addOutput(folder + "/accuracy.txt");
  writeStamp(tableStampPath(folder), "the device tables of " + corner, record);
}

}  // namespace otpole
