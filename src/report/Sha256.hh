// SHA-256 digest

#pragma once

#include <string>

namespace otpole {

// The digest of the bytes as 64 lower-case hex digits, as sha256sum prints it.
std::string sha256Hex(const std::string &bytes);

// The digest of a file's bytes. Throws Failure on a file that cannot be read.
std::string fileSha256(const std::string &path);

}  // namespace otpole
