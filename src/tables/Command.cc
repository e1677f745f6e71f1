// Table commands

#include "tables/Command.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "tables/AccuracyStudy.hh"
#include "tables/TableBuilder.hh"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace otpole {

namespace {

struct Arguments
{
  std::map<std::string, std::string> options;
  std::vector<std::string> geometries;
  bool keepRaw = false;
};

// Split argv into --name value options and geometry words.
Arguments parseArguments(int argc, char **argv, const std::vector<std::string> &known)
{
  Arguments arguments;
  for (int i = 1; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "--keep-raw") {
      arguments.keepRaw = true;
    } else if (word.rfind("--", 0) == 0) {
      std::string name = word.substr(2);
      bool isKnown = false;
      for (const auto &candidate : known)
        isKnown = isKnown || candidate == name;
      if (!isKnown || i + 1 >= argc)
        throw std::invalid_argument("unknown option or missing value: " + word);
      arguments.options[name] = argv[++i];
    } else {
      arguments.geometries.push_back(word);
    }
  }
  for (const char *required : {"process", "temp", "workers", "out"})
    if (!arguments.options.count(required))
      throw std::invalid_argument(std::string("missing --") + required);
  if (arguments.geometries.empty())
    throw std::invalid_argument("no geometry given");
  return arguments;
}

// Report a bad number as bad usage, which exits with 2.
double numberOption(const Arguments &arguments, const std::string &name, bool positive = false)
{
  const std::string &text = arguments.options.at(name);
  try {
    return positive ? positiveNumberOption(text, "--" + name) : realNumberOption(text, "--" + name);
  } catch (const Failure &failure) {
    throw std::invalid_argument(failure.what());
  }
}

int countOption(const Arguments &arguments, const std::string &name)
{
  try {
    return wholeNumberOption(arguments.options.at(name), "--" + name, 1);
  } catch (const Failure &failure) {
    throw std::invalid_argument(failure.what());
  }
}

// Library from --library, or the combined library under PDK_ROOT.
std::string libraryPath(const Arguments &arguments)
{
  if (arguments.options.count("library"))
    return arguments.options.at("library");
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw Failure("PDK_ROOT is not set and no --library was given");
  return std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

std::vector<Geometry> geometryList(const Arguments &arguments)
{
  std::vector<Geometry> geometries;
  for (const auto &text : arguments.geometries)
    geometries.push_back(parseGeometry(text));
  return geometries;
}

const char *const tablesUsage = "otpole tables --process tt|ss|ff --temp C --workers N --out DIR "
                                "[--library PATH] [--step V] [--keep-raw] MODEL:W:L[:NF]...";
const char *const studyUsage = "otpole tables-study --process tt|ss|ff --temp C --workers N --out DIR "
                               "[--library PATH] [--samples N] [--seed N] MODEL:W:L[:NF]...";

void usage(const char *command, const char *line, const std::string &problem)
{
  std::fprintf(stderr, "%s: %s\n", command, problem.c_str());
  std::fprintf(stderr, "usage: %s\n", line);
}

}  // namespace

int tablesMain(int argc, char **argv)
{
  const char *command = argc > 0 ? argv[0] : "tables";
  if (answersHelp(argc, argv, tablesUsage))
    return 0;
  try {
    Arguments arguments = parseArguments(argc, argv, {"process", "temp", "workers", "out", "library", "step"});
    TableBuildRequest request;
    request.identity = TableIdentity{arguments.options["process"], numberOption(arguments, "temp")};
    request.workers = countOption(arguments, "workers");
    request.folder = arguments.options["out"];
    if (arguments.options.count("step"))
      request.step = numberOption(arguments, "step", true);
    request.keepRawFiles = arguments.keepRaw;
    request.geometries = geometryList(arguments);
    request.library = libraryPath(arguments);
    buildTables(request);
    return 0;
  } catch (const std::invalid_argument &problem) {
    usage(command, tablesUsage, problem.what());
    return 2;
  } catch (const std::exception &error) {
    std::fprintf(stderr, "%s failed: %s\n", command, error.what());
    return 1;
  }
}

int tablesStudyMain(int argc, char **argv)
{
  const char *command = argc > 0 ? argv[0] : "tables-study";
  if (answersHelp(argc, argv, studyUsage))
    return 0;
  try {
    Arguments arguments =
        parseArguments(argc, argv, {"process", "temp", "workers", "out", "library", "samples", "seed"});
    StudyRequest request;
    request.identity = TableIdentity{arguments.options["process"], numberOption(arguments, "temp")};
    request.workers = countOption(arguments, "workers");
    request.folder = arguments.options["out"];
    if (arguments.options.count("samples"))
      request.samples = countOption(arguments, "samples");
    if (arguments.options.count("seed"))
      request.seed = std::uint64_t(countOption(arguments, "seed"));
    request.geometries = geometryList(arguments);
    request.library = libraryPath(arguments);
    runAccuracyStudy(request);
    return 0;
  } catch (const std::invalid_argument &problem) {
    usage(command, studyUsage, problem.what());
    return 2;
  } catch (const std::exception &error) {
    std::fprintf(stderr, "%s failed: %s\n", command, error.what());
    return 1;
  }
}

}  // namespace otpole
