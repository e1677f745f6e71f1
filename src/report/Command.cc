// otpole report command

#include "report/Command.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "report/KitReport.hh"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>

namespace otpole {

namespace {

struct ReportOptions
{
  std::string config;
  std::string signoff;  // default build/signoff/NAME
  std::string out = "build/report";
  std::string script = "src/report/kit_error_histogram.gp";
  std::string summary;
  std::optional<std::string> run;
};

const char *usage = "otpole report --config signoff/NAME.toml [--signoff build/signoff/NAME] [--out build/report] "
                    "[--plot-script src/report/kit_error_histogram.gp] [--summary FILE --run TEXT]";

ReportOptions parseOptions(int argc, char **argv)
{
  ReportOptions options;
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if (word == "--config")
      options.config = optionValue(argc, argv, k, usage);
    else if (word == "--signoff")
      options.signoff = optionValue(argc, argv, k, usage);
    else if (word == "--out")
      options.out = optionValue(argc, argv, k, usage);
    else if (word == "--plot-script")
      options.script = optionValue(argc, argv, k, usage);
    else if (word == "--summary")
      options.summary = optionValue(argc, argv, k, usage);
    else if (word == "--run")
      options.run = optionValue(argc, argv, k, usage);
    else
      throw Failure("unknown option " + word + "; usage: " + usage);
  }
  if (options.config.empty())
    throw Failure(std::string("a configuration is needed; usage: ") + usage);
  if (!options.summary.empty() && !options.run)
    throw Failure("a summary needs --run with the name of the run that made it");
  if (options.run && options.summary.empty())
    throw Failure("--run names the run of a summary; give --summary too");
  if (options.run && (trimmed(*options.run).empty() || options.run->find_first_of("\r\n") != std::string::npos))
    throw Failure("--run must name the run that made the summary, on one line");
  return options;
}

}  // namespace

int reportMain(int argc, char **argv)
{
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    ReportOptions options = parseOptions(argc, argv);

    // read the configuration and signoff's report
    SignoffConfiguration configuration = readSignoffConfiguration(options.config);
    std::string signoffFolder = options.signoff.empty() ? "build/signoff/" + configuration.name : options.signoff;
    std::cout << "report: configuration " << configuration.name << " from " << configuration.path << ", "
              << configuration.corners.size() << " corners\n";
    SignoffReport signoff = readSignoffReport(signoffFolder + "/report.json");
    std::cout << "report: " << signoff.path << " of signoff " << signoff.version << ", verdict " << signoff.verdict
              << "\n";
    if (signoff.name != configuration.name)
      throw Failure(signoff.path + " is of configuration " + signoff.name + ", not " + configuration.name);

    // judge each corner and write its report
    std::vector<CornerReport> reports;
    for (const auto &entry : configuration.corners) {
      CornerReport report;
      report.corner = entry.name;
      report.configuration = configuration.name;
      try {
        CornerJob job;
        job.configuration = configuration.name;
        job.corner = loadCorner("corners/" + entry.name + ".toml");
        if (job.corner.configuration != configuration.name)
          throw Failure(job.corner.path + " puts the corner in configuration " + job.corner.configuration + ", not "
                        + configuration.name);
        job.libraries = entry.libraries;
        job.signoffFolder = signoffFolder;
        job.signoff = &signoff;
        report = judgeCorner(job, std::cout);
      } catch (const Failure &failure) {
        report.failures.push_back(failure.what());
      }

      // plot the errors by arc class
      std::string folder = options.out + "/" + entry.name;
      if (report.judged()) {
        try {
          PlotSettings settings{entry.name, folder, options.script};
          report.plots = plotErrors(report.rows, classifyRows(report.rows, "cells"), settings, std::cout);
        } catch (const Failure &failure) {
          report.failures.push_back(failure.what());
        }
      }

      // write the corner's report
      std::filesystem::create_directories(folder);
      std::string path = folder + "/kit_report.txt";
      std::ofstream file(path);
      writeCornerText(report, file);
      if (!file)
        throw Failure("cannot write " + path);
      std::cout << "report: wrote " << path << "\n\n";
      writeCornerText(report, std::cout);
      std::cout << "\n";
      reports.push_back(report);
    }

    // count the failures
    std::size_t failed = 0;
    for (const auto &report : reports)
      failed += !report.passes();

    // write the summary of a run that passed
    if (!options.summary.empty()) {
      if (failed) {
        std::cout << "report: " << options.summary << " is not written, since the report failed\n";
      } else {
        std::filesystem::path summary(options.summary);
        if (summary.has_parent_path())
          std::filesystem::create_directories(summary.parent_path());
        std::ofstream file(options.summary);
        writeSummary(reports, configuration.name, *options.run, file);
        if (!file)
          throw Failure("cannot write " + options.summary);
        std::cout << "report: wrote " << options.summary << "\n";
      }
    }
    if (failed) {
      std::cout << "report: FAIL, " << failed << " of " << reports.size() << " corners failed\n";
      return 1;
    }
    std::cout << "report: pass, " << reports.size() << " corners\n";
    return 0;
  } catch (const Failure &failure) {
    std::cerr << "report: " << failure.what() << "\n";
    return 1;
  } catch (const std::exception &error) {
    std::cerr << "report: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace otpole
