// Pending list reader

#pragma once

#include <istream>
#include <string>
#include <vector>

namespace otpole {

struct PendingRow
{
  std::string key;
  std::string reason;
  int line = 0;
};

// Reads signoff/pending; a row without a reason fails.
std::vector<PendingRow> readPending(std::istream &in, const std::string &source);
std::vector<PendingRow> readPendingFile(const std::string &path);

// True when the key names an accuracy gate, which may never stand on the list.
bool namesAccuracyGate(const std::string &key);

// Prints the list and returns the rows that name an accuracy gate.
std::vector<PendingRow> accuracyRows(const std::vector<PendingRow> &rows);

// True when the text matches the pattern, where each * in the pattern stands for any text, as in
// the keys of signoff's pending list.
bool keyMatches(const std::string &pattern, const std::string &text);

// The rows under which a cell at a corner, or the whole corner, is not in the written library yet:
// CONFIGURATION:liberty:CELL/CORNER/present and CONFIGURATION:liberty:CORNER/present, where
// CONFIGURATION is the signoff configuration that judges the corner.
std::vector<PendingRow> absentRows(const std::vector<PendingRow> &rows, const std::string &configuration,
                                   const std::string &corner, const std::string &cell);

int pendingMain(int argc, char **argv);

}  // namespace otpole
