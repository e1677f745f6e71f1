// SHA-256 digest

#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <string>

namespace otpole {

// A digest built from pieces, which gives the same text as one call on the whole.
class Sha256
{
public:
  Sha256();
  void add(const char *bytes, std::size_t count);

  // The digest as 64 lower-case hex digits. Call it once, after the last add.
  std::string hex();

private:
  std::array<std::uint32_t, 8> state_;
  std::array<unsigned char, 64> block_{};
  std::size_t held_ = 0;
  std::uint64_t length_ = 0;
};

// The digest of the bytes as 64 lower-case hex digits, as sha256sum prints it.
std::string sha256Hex(const std::string &bytes);

// The digest of a file's bytes. Throws Failure on a file that cannot be read.
std::string fileSha256(const std::string &path);

}  // namespace otpole
