// Flow commands

#pragma once

namespace otpole {

int sweepMain(int argc, char **argv);
int characteriseMain(int argc, char **argv);
int supportedMain(int argc, char **argv);
int validateMain(int argc, char **argv);
int simulateMain(int argc, char **argv);
int costMain(int argc, char **argv);
int pathsMain(int argc, char **argv);

}  // namespace otpole
