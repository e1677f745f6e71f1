// Content stamps

#include "common/Failure.hh"
#include "common/Sha256.hh"
#include "common/Stamp.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include <sys/time.h>
#include <utime.h>

namespace {

namespace fs = std::filesystem;
using otpole::StampRecord;
using otpole::StampVerdict;

// A fresh folder of this test's own.
fs::path folder(const std::string &name)
{
  fs::path path = fs::temp_directory_path() / ("otpole_stamp_" + name);
  fs::remove_all(path);
  fs::create_directories(path);
  return path;
}

void write(const fs::path &path, const std::string &text)
{
  std::ofstream(path, std::ios::binary) << text;
}

// Date the file to the start of 1970, as the kit's files are dated here.
void dateTo1970(const fs::path &path)
{
  struct utimbuf times {0, 0};
  ASSERT_EQ(::utime(path.c_str(), &times), 0);
}

struct Stage
{
  fs::path root;
  fs::path input;
  fs::path output;
  fs::path stamp;

  std::vector<otpole::StampItem> inputs(const std::string &setting = "step 0.05") const
  {
    StampRecord record;
    record.addFile("model file", input.string());
    record.addText("settings", setting);
    return record.inputs;
  }

  void run(const std::string &setting = "step 0.05") const
  {
    StampRecord record;
    record.inputs = inputs(setting);
    write(output, "table of " + setting + "\n");
    record.addOutput(output.string());
    otpole::writeStamp(stamp.string(), "a test stage", record);
  }
};

Stage stage(const std::string &name)
{
  Stage made;
  made.root = folder(name);
  made.input = made.root / "models.spice";
  made.output = made.root / "table.tbl";
  made.stamp = made.root / "stage.stamp";
  write(made.input, ".model nfet nmos level=54\n");
  dateTo1970(made.input);
  return made;
}

StampVerdict judge(const Stage &made, const std::string &setting = "step 0.05")
{
  StampVerdict verdict = otpole::judgeStamp(made.stamp.string(), made.inputs(setting));
  std::cout << "  " << (verdict.current ? "current" : "runs again, since " + verdict.reason) << "\n";
  return verdict;
}

}  // namespace

TEST(Sha256, PiecesGiveTheDigestOfTheWhole)
{
  // cut a text across every block boundary
  std::string text;
  for (int k = 0; k < 300; ++k)
    text += char('a' + k % 26);
  std::string whole = otpole::sha256Hex(text);
  for (std::size_t piece : {1u, 55u, 56u, 63u, 64u, 65u, 128u}) {
    otpole::Sha256 digest;
    for (std::size_t at = 0; at < text.size(); at += piece)
      digest.add(text.data() + at, std::min(piece, text.size() - at));
    EXPECT_EQ(digest.hex(), whole) << "pieces of " << piece;
  }

  // match the digest of a file of many pieces
  fs::path path = folder("sha") / "big.txt";
  std::string big(3 << 20, 'x');
  write(path, big);
  EXPECT_EQ(otpole::fileSha256(path.string()), otpole::sha256Hex(big));
}

TEST(Stamp, UnchangedInputsAndOutputsAreCurrent)
{
  Stage made = stage("unchanged");
  made.run();
  EXPECT_TRUE(judge(made).current);
}

TEST(Stamp, ContentChangedUnderADate1970IsSeen)
{
  // rewrite the input with text of the same length and date it back to 1970
  Stage made = stage("dated");
  made.run();
  EXPECT_TRUE(judge(made).current);
  write(made.input, ".model nfet nmos level=55\n");
  dateTo1970(made.input);
  StampVerdict verdict = judge(made);
  EXPECT_FALSE(verdict.current);
  EXPECT_NE(verdict.reason.find("model file changed"), std::string::npos) << verdict.reason;

  // stamp the new content, and put the old text back under the same date
  made.run();
  EXPECT_TRUE(judge(made).current);
  write(made.input, ".model nfet nmos level=54\n");
  dateTo1970(made.input);
  EXPECT_FALSE(judge(made).current);
}

TEST(Stamp, ChangedValueIsSeen)
{
  Stage made = stage("value");
  made.run();
  StampVerdict verdict = judge(made, "step 0.025");
  EXPECT_FALSE(verdict.current);
  EXPECT_NE(verdict.reason.find("settings changed"), std::string::npos) << verdict.reason;
}

TEST(Stamp, AddedAndRemovedInputsAreSeen)
{
  Stage made = stage("added");
  made.run();

  // add an input
  auto more = made.inputs();
  more.push_back({"corner file", otpole::sha256Hex("VPWR = 1.80")});
  StampVerdict added = otpole::judgeStamp(made.stamp.string(), more);
  EXPECT_FALSE(added.current);
  EXPECT_NE(added.reason.find("corner file is new"), std::string::npos) << added.reason;

  // take one away
  auto fewer = made.inputs();
  fewer.pop_back();
  StampVerdict removed = otpole::judgeStamp(made.stamp.string(), fewer);
  EXPECT_FALSE(removed.current);
  EXPECT_NE(removed.reason.find("settings is no longer an input"), std::string::npos) << removed.reason;
}

TEST(Stamp, InputOrderDoesNotMatter)
{
  Stage made = stage("order");
  made.run();
  auto reversed = made.inputs();
  std::swap(reversed.front(), reversed.back());
  EXPECT_TRUE(otpole::judgeStamp(made.stamp.string(), reversed).current);
}

TEST(Stamp, ChangedOrMissingOutputRunsAgain)
{
  Stage made = stage("output");
  made.run();
  write(made.output, "table edited by hand\n");
  StampVerdict changed = judge(made);
  EXPECT_FALSE(changed.current);
  EXPECT_NE(changed.reason.find("table.tbl changed"), std::string::npos) << changed.reason;

  made.run();
  fs::remove(made.output);
  StampVerdict missing = judge(made);
  EXPECT_FALSE(missing.current);
  EXPECT_NE(missing.reason.find("table.tbl is missing"), std::string::npos) << missing.reason;
}

TEST(Stamp, MissingOrGarbledStampRunsAgain)
{
  Stage made = stage("garbled");
  EXPECT_FALSE(judge(made).current);
  made.run();

  // cut a digest short, and give a line of an unknown kind
  std::string text;
  {
    std::ifstream in(made.stamp);
    text.assign(std::istreambuf_iterator<char>(in), {});
  }
  for (const std::string &garbled : {text.substr(0, text.rfind("output") + 20) + "\n", text + "extra line\n",
                                     text + "result " + std::string(64, 'a') + " x\n"}) {
    write(made.stamp, garbled);
    EXPECT_THROW(otpole::readStamp(made.stamp.string()), otpole::Failure);
    StampVerdict verdict = judge(made);
    EXPECT_FALSE(verdict.current);
    EXPECT_NE(verdict.reason.find("unreadable"), std::string::npos) << verdict.reason;
  }
}

TEST(Stamp, UnreadableInputFails)
{
  fs::path root = folder("unreadable");
  StampRecord record;
  EXPECT_THROW(record.addFile("model file", (root / "absent.spice").string()), otpole::Failure);
  EXPECT_THROW(record.addFile("model file", root.string()), otpole::Failure);
}

TEST(Stamp, WriteRefusesANameThatBreaksALine)
{
  fs::path root = folder("name");
  StampRecord record;
  record.addText("two\nlines", "x");
  EXPECT_THROW(otpole::writeStamp((root / "a.stamp").string(), "a test stage", record), otpole::Failure);
  EXPECT_FALSE(fs::exists(root / "a.stamp"));
}

TEST(Stamp, CommandChecksAndWrites)
{
  Stage made = stage("command");
  auto call = [](std::vector<std::string> words) {
    words.insert(words.begin(), "stamp");
    std::vector<char *> argv;
    for (auto &word : words)
      argv.push_back(word.data());
    return otpole::stampMain(int(argv.size()), argv.data());
  };
  std::string stamp = made.stamp.string(), input = made.input.string(), output = made.output.string();
  write(made.output, "netlist\n");

  // check before and after writing
  EXPECT_EQ(call({"check", stamp, "--file", input, "--text", "cell=inputiso1p_1"}), 1);
  EXPECT_EQ(call({"write", stamp, "--file", input, "--text", "cell=inputiso1p_1", "--output", output}), 0);
  EXPECT_EQ(call({"check", stamp, "--file", input, "--text", "cell=inputiso1p_1"}), 0);
  EXPECT_EQ(call({"check", stamp, "--file", input, "--text", "cell=inputiso0n_1"}), 1);

  // refuse a missing input, a bad action and a text without a name
  EXPECT_EQ(call({"check", stamp, "--file", (made.root / "absent").string()}), 2);
  EXPECT_EQ(call({"verify", stamp, "--file", input}), 2);
  EXPECT_EQ(call({"check", stamp, "--text", "=x"}), 2);
  EXPECT_EQ(call({"check", stamp}), 2);
}
