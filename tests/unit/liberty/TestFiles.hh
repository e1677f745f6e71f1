// Test files of the liberty stage

#pragma once

#include "common/Failure.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <unistd.h>

namespace otpole::testing {

inline std::string caseFile(const std::string &name)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

inline std::string scratchPrefix()
{
  return "otpole_liberty_" + std::to_string(getpid()) + "_";
}

// A file in the temporary folder, named by process so that two runs at once keep apart.
inline std::string scratchFile(const std::string &name)
{
  return ::testing::TempDir() + scratchPrefix() + name;
}

// Removes this process's scratch files once every test has run.
class ScratchCleaner : public ::testing::Environment
{
public:
  void TearDown() override
  {
    std::error_code error;
    for (const auto &entry : std::filesystem::directory_iterator(::testing::TempDir(), error))
      if (entry.path().filename().string().rfind(scratchPrefix(), 0) == 0)
        std::filesystem::remove(entry.path(), error);
  }
};

inline ::testing::Environment *const scratchCleaner = ::testing::AddGlobalTestEnvironment(new ScratchCleaner);

inline std::string readText(const std::string &path)
{
  std::ifstream file(path, std::ios::binary);
  EXPECT_TRUE(file.good()) << "cannot read " << path;
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

inline void writeText(const std::string &path, const std::string &text)
{
  std::ofstream file(path, std::ios::binary);
  file << text;
  ASSERT_TRUE(file.good()) << "cannot write " << path;
}

// Replace one exact piece of text, failing the test if it is not there.
inline std::string replaced(std::string text, const std::string &from, const std::string &to)
{
  std::size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "the case has no '" << from << "'";
  if (at != std::string::npos)
    text.replace(at, from.size(), to);
  return text;
}

// Expect a Failure whose message holds the given text, and print the message.
template <typename Action>
void expectFailure(Action action, const std::string &mentions)
{
  try {
    action();
    ADD_FAILURE() << "no Failure; expected one that mentions '" << mentions << "'";
  } catch (const Failure &failure) {
    std::printf("  failed as expected: %s\n", failure.what());
    EXPECT_NE(std::string(failure.what()).find(mentions), std::string::npos)
        << "the Failure does not mention '" << mentions << "'";
  }
}

// The kit's tt Liberty of sky130_fd_sc_hd. A missing PDK_ROOT fails the test that asks.
inline std::string kitPath(const std::string &relative)
{
  const char *root = std::getenv("PDK_ROOT");
  EXPECT_TRUE(root && *root) << "PDK_ROOT is not set";
  return std::string(root ? root : "") + "/" + relative;
}

inline std::string kitTtLiberty()
{
  return kitPath("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

}  // namespace otpole::testing
