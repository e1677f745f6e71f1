// OpenSTA and Yosys reading the written library

#include "SampleLibrary.hh"
#include "TestFiles.hh"

#include "liberty/KitHeader.hh"
#include "liberty/LibertyWriter.hh"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>

using namespace otpole;
using namespace otpole::testing;

namespace {

struct CommandResult
{
  int status = -1;
  std::string output;
};

// Run a shell command with stderr folded into stdout. A missing tool gives status 127.
CommandResult run(const std::string &command)
{
  std::printf("running: %s\n", command.c_str());
  CommandResult result;
  FILE *pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe)
    return result;
  char buffer[4096];
  std::size_t count;
  while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
    result.output.append(buffer, count);
  int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

std::string writeSample(const std::string &name, const LibraryModel &library = sampleLibrary())
{
  std::string path = scratchFile(name);
  writeLibertyFile(library, path);
  return path;
}

// Read a library in OpenSTA and demand a clean exit, both cells and no complaint.
void expectCleanStaRead(const std::string &library)
{
  // check that the library carries the kit's technology, defaults and a footprint
  std::string text = readText(library);
  for (const char *attribute : {"technology (cmos);", "default_max_transition :", "default_fanout_load :",
                                "default_inout_pin_cap :", "default_input_pin_cap :", "default_output_pin_cap :",
                                "cell_footprint :"})
    EXPECT_NE(text.find(attribute), std::string::npos) << "the library has no " << attribute;

  // read it and count its cells and pins
  std::string script = scratchFile("read.tcl");
  writeText(script, "read_liberty " + library + "\n"
                    "puts \"cells: [llength [get_lib_cells otpole_sample_tt_025C_1v80/*]]\"\n"
                    "puts \"pins: [llength [get_lib_pins otpole_sample_tt_025C_1v80/otpole_sample_iso_1/*]]\"\n"
                    "puts \"read done\"\n");
  CommandResult result = run("sta -no_init -no_splash -exit " + script);
  std::printf("%s", result.output.c_str());
  EXPECT_EQ(result.status, 0);
  EXPECT_NE(result.output.find("cells: 2"), std::string::npos);
  EXPECT_NE(result.output.find("pins: 3"), std::string::npos);
  EXPECT_NE(result.output.find("read done"), std::string::npos);
  EXPECT_EQ(result.output.find("Warning"), std::string::npos);
  EXPECT_EQ(result.output.find("Error"), std::string::npos);
}

}  // namespace

// These tests need sta and yosys on PATH, and a filter on LibertyToolRead.* leaves them out.
// A missing tool fails them.
TEST(LibertyToolRead, OpenStaReadsWithoutWarning)
{
  expectCleanStaRead(writeSample("sta.lib"));
}

TEST(LibertyToolRead, OpenStaReadsKitHeaderWithoutWarning)
{
  // carry the kit's tt header, with its eight-slew driver waveform, into the sample
  std::printf("writing the sample under the kit's tt header\n");
  LibraryModel library = sampleLibrary();
  library.header = readKitHeader(kitTtLiberty(), {});
  expectCleanStaRead(writeSample("sta_kit_header.lib", library));
}

TEST(LibertyToolRead, OpenStaReadsRampHeaderWithoutWarning)
{
  // carry the derate case's header, which has no driver waveform and other units
  std::printf("writing the sample under the derate 0.75 case header\n");
  LibraryModel library = sampleLibrary();
  library.header = readKitHeader(caseFile("derate075_ramp.lib"), {});
  expectCleanStaRead(writeSample("sta_ramp_header.lib", library));
}

TEST(LibertyToolRead, YosysReads)
{
  std::string library = writeSample("yosys.lib");
  CommandResult result = run("yosys -p \"read_liberty -lib " + library + "; select -list =*/X\"");
  if (result.status != 0)
    std::printf("%s", result.output.c_str());

  // demand both cells with their outputs and no complaint
  EXPECT_EQ(result.status, 0);
  EXPECT_NE(result.output.find("Imported 2 cell types"), std::string::npos);
  EXPECT_NE(result.output.find("otpole_sample_iso_1/X"), std::string::npos);
  EXPECT_NE(result.output.find("otpole_sample_ls_1/X"), std::string::npos);
  EXPECT_EQ(result.output.find("ERROR"), std::string::npos);
  EXPECT_EQ(result.output.find("Warning"), std::string::npos);
}
