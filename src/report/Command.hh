// otpole report command

#pragma once

namespace otpole {

int reportMain(int argc, char **argv);

}  // namespace otpole
