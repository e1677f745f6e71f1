// Files of a SPICE model library

#include "common/Failure.hh"
#include "tables/ModelFiles.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

namespace {

const std::string cases = std::string(OTPOLE_TABLE_CASES) + "/models";

// The files relative to the case folder, for a readable comparison.
std::vector<std::string> relative(const std::vector<std::string> &files)
{
  std::vector<std::string> names;
  for (const auto &file : files)
    names.push_back(std::filesystem::relative(file, cases).string());
  for (const auto &name : names)
    std::cout << "  " << name << "\n";
  return names;
}

bool holds(const std::vector<std::string> &files, const std::string &ending)
{
  return std::any_of(files.begin(), files.end(), [&](const std::string &file) {
    return file.size() >= ending.size() && file.compare(file.size() - ending.size(), ending.size(), ending) == 0;
  });
}

}  // namespace

TEST(ModelFiles, SectionReadsItsIncludesAndTheirSections)
{
  std::vector<std::string> expected = {"continuous/models.spice", "continuous/parameters_tt.spice",
                                       "continuous/shared.spice", "corners/sections.spice", "corners/typical.spice",
                                       "library.spice"};
  EXPECT_EQ(relative(otpole::modelFiles(cases + "/library.spice", "tt")), expected);
}

TEST(ModelFiles, AnotherSectionReadsOtherFiles)
{
  std::vector<std::string> expected = {"continuous/models.spice", "continuous/parameters_ff.spice",
                                       "continuous/shared.spice", "library.spice"};
  EXPECT_EQ(relative(otpole::modelFiles(cases + "/library.spice", "FF")), expected);
}

TEST(ModelFiles, MissingSectionOrFileFails)
{
  EXPECT_THROW(otpole::modelFiles(cases + "/library.spice", "ss"), otpole::Failure);
  EXPECT_THROW(otpole::modelFiles(cases + "/broken.spice", "tt"), otpole::Failure);
  EXPECT_THROW(otpole::modelFiles(cases + "/absent.spice", "tt"), otpole::Failure);
}

TEST(ModelFiles, KitSectionsDifferByProcess)
{
  const char *root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  std::string library = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";

  // find each process's own parameters and not the other's
  std::vector<std::string> typical = otpole::modelFiles(library, "tt");
  std::vector<std::string> slow = otpole::modelFiles(library, "ss");
  std::cout << "  tt reads " << typical.size() << " files, ss reads " << slow.size() << "\n";
  EXPECT_TRUE(holds(typical, "/continuous/parameters_fet_tt.spice"));
  EXPECT_FALSE(holds(typical, "/continuous/parameters_fet_ss.spice"));
  EXPECT_TRUE(holds(slow, "/continuous/parameters_fet_ss.spice"));
  EXPECT_FALSE(holds(slow, "/continuous/parameters_fet_tt.spice"));

  // reach the device models outside the combined folder
  EXPECT_TRUE(holds(typical, "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"));
}
