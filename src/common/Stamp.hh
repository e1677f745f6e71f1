// Content stamps of a stage

#pragma once

#include <optional>
#include <string>
#include <vector>

namespace otpole {

// One input or output of a stage and the SHA-256 of its content.
struct StampItem
{
  std::string name;
  std::string digest;

  bool operator==(const StampItem &other) const { return name == other.name && digest == other.digest; }
};

// What a stage ran on and what it wrote. Inputs are named files or values, outputs are files.
struct StampRecord
{
  std::vector<StampItem> inputs;
  std::vector<StampItem> outputs;

  // Add a file's content under a name, or a value's text under a name.
  void addFile(const std::string &name, const std::string &path);
  void addText(const std::string &name, const std::string &text);

  // Add an output by its path, with the digest of what it holds now.
  void addOutput(const std::string &path);
};

// Whether a stored stamp still describes the stage, and if not, why.
struct StampVerdict
{
  bool current = false;
  std::string reason;  // what changed, such as "corner file corners/tt.toml changed"
};

// The digest of a file's content. A file is read again in this process whenever its inode, size,
// modification time or change time differs from the last read, and a write sets the change time,
// so a file rewritten and dated back to 1970 is read again. Throws Failure on a file that cannot
// be read.
std::string fileDigest(const std::string &path);

// Write the stamp, through a temporary file, so that a stamp is either whole or absent.
void writeStamp(const std::string &path, const std::string &title, const StampRecord &record);

// Read a stamp. Throws Failure on a file that cannot be read or a line that does not parse.
StampRecord readStamp(const std::string &path);

// The stored stamp, or nothing when it is missing, unreadable or garbled, with the reason.
std::optional<StampRecord> storedStamp(const std::string &path, std::string &reason);

// Compare a stamp already read with the inputs of this run and check its outputs.
StampVerdict judgeRecord(const StampRecord &stored, const std::vector<StampItem> &inputs);

// Compare the stored stamp with the inputs of this run and check its outputs. A missing,
// unreadable or garbled stamp is not current, and neither is one whose outputs are missing or
// changed, so the stage runs again.
StampVerdict judgeStamp(const std::string &path, const std::vector<StampItem> &inputs);

// The names of inputs that were added, removed or changed between two lists.
std::vector<std::string> changedInputs(const std::vector<StampItem> &stored, const std::vector<StampItem> &current);

int stampMain(int argc, char **argv);

}  // namespace otpole
