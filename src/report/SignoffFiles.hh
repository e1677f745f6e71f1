// signoff's configuration and report

#pragma once

#include "report/Json.hh"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace otpole {

struct SignoffCornerEntry
{
  std::string name;
  std::vector<std::string> libraries;  // as written, relative to the project's root
};

struct SignoffConfiguration
{
  std::string path;
  std::string name;                         // the name key, or else the file's name
  std::vector<SignoffCornerEntry> corners;  // included files first, one entry a name
};

// Reads the name and the corners of a configuration and of the files it includes, which are
// relative to root. Throws Failure on a file that is missing or not TOML, a name that needs
// [vars], a corner without a name, and an include loop.
SignoffConfiguration readSignoffConfiguration(const std::string &path, const std::string &root = ".");

struct SignoffReport
{
  std::string path;
  std::string name;
  std::string version;
  std::string verdict;
  JsonValue json;
  std::map<std::string, std::string> inputs;  // path, SHA-256 of the file that signoff read
};

// Throws Failure on a file that is missing, not JSON, or has no name.
SignoffReport readSignoffReport(const std::string &path);

// signoff's reference item and figure of one corner
struct SignoffReference
{
  std::string item;  // e.g. tt_025C_1v80/extracted
  std::string status;
  std::string text;
  double figurePct = 0.0;               // kit_median_error_CORNER_extracted_pct
  std::optional<std::size_t> entries;   // from "the median of N entries"
  std::string furthestCell;             // from "CELL is furthest, at X%"
  std::optional<double> furthestPct;
};

// Throws Failure when the report has no reference check, no item CORNER/extracted in it, or no
// finite figure kit_median_error_CORNER_extracted_pct.
SignoffReference signoffReference(const SignoffReport &report, const std::string &corner);

// A liberty item CELL/CORNER/present or CORNER/present that failed, with its pending reason
struct SignoffAbsence
{
  std::string name;  // the cell, or the corner
  std::string text;
  std::string pending;  // empty when signoff/pending has no row for it
};

// The cells that signoff found missing from the corner's library, or nothing when the report has
// no liberty check.
std::optional<std::vector<SignoffAbsence>> absentCells(const SignoffReport &report, const std::string &corner);

// The corner's own absence, when signoff found no library at it.
std::optional<SignoffAbsence> absentCorner(const SignoffReport &report, const std::string &corner);

}  // namespace otpole
