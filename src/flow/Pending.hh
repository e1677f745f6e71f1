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

int pendingMain(int argc, char **argv);

}  // namespace otpole
