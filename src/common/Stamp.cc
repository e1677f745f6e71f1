// Content stamps of a stage

#include "common/Stamp.hh"

#include "common/Failure.hh"
#include "common/Sha256.hh"
#include "common/Text.hh"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <tuple>

#include <sys/stat.h>
#include <unistd.h>

namespace otpole {

namespace {

// What identifies one state of a file: a write changes its change time, which no tool sets back.
struct FileState
{
  long long inode = 0;
  long long size = -1;
  long long modifiedSeconds = 0;
  long long modifiedNanoseconds = 0;
  long long changedSeconds = 0;
  long long changedNanoseconds = 0;

  bool operator==(const FileState &other) const
  {
    return std::tie(inode, size, modifiedSeconds, modifiedNanoseconds, changedSeconds, changedNanoseconds)
        == std::tie(other.inode, other.size, other.modifiedSeconds, other.modifiedNanoseconds, other.changedSeconds,
                    other.changedNanoseconds);
  }
};

struct CachedDigest
{
  FileState state;
  std::string digest;
};

std::mutex cacheMutex;
std::map<std::string, CachedDigest> digestCache;

bool isDigest(const std::string &text)
{
  return text.size() == 64 && text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

std::string shortList(const std::vector<std::string> &names)
{
  std::string text;
  for (std::size_t k = 0; k < names.size() && k < 3; ++k)
    text += (k ? ", " : "") + names[k];
  if (names.size() > 3)
    text += " and " + std::to_string(names.size() - 3) + " more";
  return text;
}

}  // namespace

std::string fileDigest(const std::string &path)
{
  struct stat status {};
  if (::stat(path.c_str(), &status) != 0 || !S_ISREG(status.st_mode))
    throw Failure(path + ": cannot read it for its stamp");

  // reuse the last digest of an unchanged file
  std::string key = std::filesystem::absolute(path).lexically_normal().string();
  CachedDigest seen{{(long long)status.st_ino, (long long)status.st_size, status.st_mtim.tv_sec, status.st_mtim.tv_nsec,
                     status.st_ctim.tv_sec, status.st_ctim.tv_nsec},
                    ""};
  {
    std::lock_guard<std::mutex> lock(cacheMutex);
    auto found = digestCache.find(key);
    if (found != digestCache.end() && found->second.state == seen.state)
      return found->second.digest;
  }

  // read it and remember the result
  seen.digest = fileSha256(path);
  std::lock_guard<std::mutex> lock(cacheMutex);
  digestCache[key] = seen;
  return seen.digest;
}

void StampRecord::addFile(const std::string &name, const std::string &path)
{
  inputs.push_back({name, fileDigest(path)});
}

void StampRecord::addText(const std::string &name, const std::string &text)
{
  inputs.push_back({name, sha256Hex(text)});
}

void StampRecord::addOutput(const std::string &path)
{
  outputs.push_back({path, fileDigest(path)});
}

void writeStamp(const std::string &path, const std::string &title, const StampRecord &record)
{
  // check every name first, since a line holds one name to its end
  for (const auto *items : {&record.inputs, &record.outputs})
    for (const auto &item : *items)
      if (item.name.empty() || item.name.find('\n') != std::string::npos || !isDigest(item.digest))
        throw Failure(path + ": cannot stamp '" + item.name + "'");

  // write beside the stamp and move it in place
  std::filesystem::path target(path);
  if (target.has_parent_path())
    std::filesystem::create_directories(target.parent_path());
  std::string temporary = path + ".part" + std::to_string(::getpid());
  try {
    std::ofstream out(temporary, std::ios::binary);
    out << "# otpole stamp of " << title << "\n";
    out << "# The SHA-256 of every input and output of the stage. A run whose inputs give the same lines\n";
    out << "# and whose outputs are unchanged reuses the outputs.\n";
    for (const auto &item : record.inputs)
      out << "input " << item.digest << " " << item.name << "\n";
    for (const auto &item : record.outputs)
      out << "output " << item.digest << " " << item.name << "\n";
    out.close();
    if (!out)
      throw Failure(path + ": cannot write the stamp");
    std::filesystem::rename(temporary, path);
  } catch (const std::exception &error) {
    std::error_code ignored;
    std::filesystem::remove(temporary, ignored);
    throw Failure(path + ": cannot write the stamp (" + error.what() + ")");
  }
}

StampRecord readStamp(const std::string &path)
{
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw Failure(path + ": cannot open the stamp");
  StampRecord record;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.empty() || line[0] == '#')
      continue;

    // split kind, digest and name
    std::string where = path + ":" + std::to_string(number);
    std::size_t first = line.find(' ');
    std::size_t second = first == std::string::npos ? first : line.find(' ', first + 1);
    if (second == std::string::npos || second + 1 >= line.size())
      throw Failure(where + ": a stamp line needs a kind, a digest and a name");
    std::string kind = line.substr(0, first);
    StampItem item{line.substr(second + 1), line.substr(first + 1, second - first - 1)};
    if (!isDigest(item.digest))
      throw Failure(where + ": '" + item.digest + "' is not a SHA-256 digest");
    if (kind == "input")
      record.inputs.push_back(item);
    else if (kind == "output")
      record.outputs.push_back(item);
    else
      throw Failure(where + ": unknown kind '" + kind + "'");
  }
  if (in.bad())
    throw Failure(path + ": read error");
  return record;
}

std::vector<std::string> changedInputs(const std::vector<StampItem> &stored, const std::vector<StampItem> &current)
{
  std::map<std::string, std::string> before, after;
  for (const auto &item : stored)
    before[item.name] = item.digest;
  for (const auto &item : current)
    after[item.name] = item.digest;

  // name what is new or changed, then what is gone
  std::vector<std::string> changed;
  for (const auto &item : current) {
    auto found = before.find(item.name);
    if (found == before.end())
      changed.push_back(item.name + " is new");
    else if (found->second != item.digest)
      changed.push_back(item.name + " changed");
  }
  for (const auto &item : stored)
    if (!after.count(item.name))
      changed.push_back(item.name + " is no longer an input");
  return changed;
}

StampVerdict judgeRecord(const StampRecord &stored, const std::vector<StampItem> &inputs)
{
  // compare the inputs
  StampVerdict verdict;
  std::vector<std::string> changed = changedInputs(stored.inputs, inputs);
  if (!changed.empty()) {
    verdict.reason = shortList(changed);
    return verdict;
  }

  // check that every output still holds what was stamped
  std::vector<std::string> damaged;
  for (const auto &output : stored.outputs) {
    try {
      if (fileDigest(output.name) != output.digest)
        damaged.push_back(output.name + " changed");
    } catch (const Failure &) {
      damaged.push_back(output.name + " is missing");
    }
  }
  if (!damaged.empty()) {
    verdict.reason = shortList(damaged);
    return verdict;
  }
  verdict.current = true;
  return verdict;
}

std::optional<StampRecord> storedStamp(const std::string &path, std::string &reason)
{
  std::error_code error;
  if (!std::filesystem::exists(path, error)) {
    reason = error ? "its stamp cannot be reached (" + error.message() + ")" : "it has no stamp yet";
    return std::nullopt;
  }

  // take a garbled stamp as absent
  try {
    return readStamp(path);
  } catch (const Failure &failure) {
    reason = std::string("its stamp is unreadable (") + failure.what() + ")";
    return std::nullopt;
  }
}

StampVerdict judgeStamp(const std::string &path, const std::vector<StampItem> &inputs)
{
  StampVerdict verdict;
  std::optional<StampRecord> stored = storedStamp(path, verdict.reason);
  if (!stored)
    return verdict;
  return judgeRecord(*stored, inputs);
}

namespace {

const char *const stampUsage =
    "otpole stamp check|write STAMP [--title TEXT] [--file PATH]... [--text NAME=VALUE]... [--output PATH]...";

struct StampOptions
{
  std::string action;
  std::string stamp;
  std::string title;
  StampRecord record;
  std::vector<std::string> outputs;
};

StampOptions parseStampOptions(int argc, char **argv)
{
  if (argc < 3)
    throw Failure(std::string("usage: ") + stampUsage);
  StampOptions options;
  options.action = argv[1];
  options.stamp = argv[2];
  if (options.action != "check" && options.action != "write")
    throw Failure("unknown action " + options.action + "; usage: " + stampUsage);
  options.title = options.stamp;
  for (int k = 3; k < argc; ++k) {
    std::string word = argv[k];
    if (word == "--title") {
      options.title = optionValue(argc, argv, k, stampUsage);
    } else if (word == "--file") {
      std::string path = optionValue(argc, argv, k, stampUsage);
      options.record.addFile(path, path);
    } else if (word == "--text") {
      std::string pair = optionValue(argc, argv, k, stampUsage);
      std::size_t equals = pair.find('=');
      if (equals == std::string::npos || equals == 0)
        throw Failure("--text needs NAME=VALUE, not '" + pair + "'");
      options.record.addText(pair.substr(0, equals), pair.substr(equals + 1));
    } else if (word == "--output") {
      options.outputs.push_back(optionValue(argc, argv, k, stampUsage));
    } else {
      throw Failure("unknown option " + word + "; usage: " + stampUsage);
    }
  }
  if (options.record.inputs.empty())
    throw Failure("a stamp needs at least one input");
  if (options.action == "check" && !options.outputs.empty())
    throw Failure("check takes its outputs from the stamp, so --output belongs to write");
  return options;
}

}  // namespace

int stampMain(int argc, char **argv)
{
  if (answersHelp(argc, argv, stampUsage))
    return 0;
  try {
    StampOptions options = parseStampOptions(argc, argv);

    // judge the stored stamp
    if (options.action == "check") {
      StampVerdict verdict = judgeStamp(options.stamp, options.record.inputs);
      if (verdict.current) {
        std::cout << "stamp: " << options.title << " is current\n";
        return 0;
      }
      std::cout << "stamp: " << options.title << " runs again, since " << verdict.reason << "\n";
      return 1;
    }

    // write a new one over the outputs
    for (const auto &output : options.outputs)
      options.record.addOutput(output);
    writeStamp(options.stamp, options.title, options.record);
    std::cout << "stamp: wrote " << options.stamp << " with " << options.record.inputs.size() << " inputs and "
              << options.record.outputs.size() << " outputs\n";
    return 0;
  } catch (const std::exception &error) {
    std::cerr << "stamp: " << error.what() << "\n";
    return 2;
  }
}

}  // namespace otpole
