// Table commands

#pragma once

namespace otpole {

// otpole tables --corner NAME --process tt --temp 25 --workers N --out DIR [--library PATH]
//               [--step V] [--keep-raw] GEOMETRY...
// argv[0] is the command name. Returns 0 on success, 1 on a failed run, 2 on bad usage.
int tablesMain(int argc, char **argv);

// otpole tables-study --corner NAME --process tt --temp 25 --workers N --out DIR [--library PATH]
//                     [--samples N] [--seed N] GEOMETRY...
int tablesStudyMain(int argc, char **argv);

}  // namespace otpole
