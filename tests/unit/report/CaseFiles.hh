// Report test files

#pragma once

#include "common/Failure.hh"
#include "report/ReferenceTable.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace otpole::testing {

inline std::string sourcePath(const std::string &relative)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/" + relative;
}

inline std::string casePath(const std::string &name)
{
  return sourcePath("tests/cases/report/" + name);
}

inline std::string readText(const std::string &path)
{
  std::ifstream file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// A folder whose name carries the test's name, since ctest may run tests side by side
inline std::string testFolder()
{
  const ::testing::TestInfo *test = ::testing::UnitTest::GetInstance()->current_test_info();
  std::string folder = ::testing::TempDir() + "otpole_report_" + test->test_suite_name() + "_" + test->name();
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

inline std::string writeText(const std::string &path, const std::string &text)
{
  std::filesystem::create_directories(std::filesystem::path(path).parent_path());
  std::ofstream(path) << text;
  return path;
}

// The text with one piece replaced, failing the test when the piece is absent
inline std::string replaced(std::string text, const std::string &from, const std::string &to)
{
  std::size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "no \"" << from << "\"";
  if (at != std::string::npos)
    text.replace(at, from.size(), to);
  return text;
}

inline std::string number(double value)
{
  std::ostringstream text;
  text << std::setprecision(17) << value;
  return text.str();
}

// The case report.json with another figure and count for tt_025C_1v80
inline std::string caseReport(double figure, std::size_t entries)
{
  std::string text = readText(casePath("report.json"));
  text = replaced(text, "8.922450506095533", number(figure));
  text = replaced(text, "8.922450506095533", number(figure));
  return replaced(text, "the median of 24 entries", "the median of " + std::to_string(entries) + " entries");
}

// A reference row whose error against the kit is errorPct
inline ReferenceRow row(const std::string &cell, const std::string &arc, const std::string &table, double errorPct)
{
  ReferenceRow made;
  made.cell = cell;
  made.arc = arc;
  made.timingType = "combinational";
  made.table = table;
  made.index = "0 0";
  made.kitPs = 200.0;
  made.ownPs = 200.0 * (1.0 + errorPct / 100.0);
  return made;
}

// A reference table in signoff's format
inline std::string referenceText(const std::vector<ReferenceRow> &rows)
{
  std::ostringstream text;
  text << "cell,arc,timing_type,table,index,own_ps,kit_ps\n" << std::setprecision(12);
  for (const auto &made : rows)
    text << made.cell << "," << made.arc << "," << made.timingType << "," << made.table << "," << made.index << ","
         << made.ownPs << "," << made.kitPs << "\n";
  return text.str();
}

// Run a call that must throw Failure, and return its message
inline std::string failureOf(const std::function<void()> &call)
{
  try {
    call();
  } catch (const Failure &failure) {
    std::printf("  rejected: %s\n", failure.what());
    return failure.what();
  }
  ADD_FAILURE() << "no Failure was thrown";
  return "";
}

}  // namespace otpole::testing
