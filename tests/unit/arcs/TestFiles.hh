// Test file helpers

#pragma once

#include "common/Failure.hh"

#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace otpole::testing {

inline const std::vector<std::string> &releaseCells()
{
  static const std::vector<std::string> cells = {
      "lpflow_lsbuf_lh_isowell_tap_1", "lpflow_lsbuf_lh_hl_isowell_tap_2", "lpflow_isobufsrc_8",
      "lpflow_isobufsrckapwr_16",      "lpflow_inputiso0n_1",              "lpflow_inputiso1p_1"};
  return cells;
}

inline const std::vector<std::string> &releaseCorners()
{
  static const std::vector<std::string> corners = {"tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95",
                                                   "tt_025C_1v80_in1v20"};
  return corners;
}

inline std::string cellPath(const std::string &cell)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/cells/" + cell + ".toml";
}

inline std::string cornerPath(const std::string &corner)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/corners/" + corner + ".toml";
}

inline std::string casePath(const std::string &name)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/arcs/" + name;
}

inline std::string readText(const std::string &path)
{
  std::ifstream file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// Write a file whose name carries the test's name, since ctest may run tests side by side
inline std::string writeText(const std::string &name, const std::string &text)
{
  const ::testing::TestInfo *test = ::testing::UnitTest::GetInstance()->current_test_info();
  std::string prefix = std::string("otpole_arcs_") + test->test_suite_name() + "_" + test->name() + "_";
  std::string path = ::testing::TempDir() + prefix + name;
  std::ofstream(path) << text;
  return path;
}

// Copy a file with one piece of text replaced, and fail the test when the text is absent
inline std::string mutated(const std::string &source, const std::string &from, const std::string &to,
                           const std::string &name)
{
  std::string text = readText(source);
  std::size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "no \"" << from << "\" in " << source;
  if (at != std::string::npos)
    text.replace(at, from.size(), to);
  return writeText(name, text);
}

// Run a call that must throw Failure, and return its message
inline std::string failureOf(const std::function<void()> &call)
{
  try {
    call();
  } catch (const Failure &failure) {
    std::cout << "  rejected: " << failure.what() << "\n";
    return failure.what();
  }
  ADD_FAILURE() << "no Failure was thrown";
  return "";
}

}  // namespace otpole::testing
