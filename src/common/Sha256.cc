// SHA-256 digest

#include "common/Sha256.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <array>
#include <cstdint>
#include <cstring>
#include <fstream>
#include <vector>

namespace otpole {

namespace {

constexpr std::array<std::uint32_t, 64> roundConstants = {
    0x428a2f98, 0x71374491, 0xb5c0fbcf, 0xe9b5dba5, 0x3956c25b, 0x59f111f1, 0x923f82a4, 0xab1c5ed5,
    0xd807aa98, 0x12835b01, 0x243185be, 0x550c7dc3, 0x72be5d74, 0x80deb1fe, 0x9bdc06a7, 0xc19bf174,
    0xe49b69c1, 0xefbe4786, 0x0fc19dc6, 0x240ca1cc, 0x2de92c6f, 0x4a7484aa, 0x5cb0a9dc, 0x76f988da,
    0x983e5152, 0xa831c66d, 0xb00327c8, 0xbf597fc7, 0xc6e00bf3, 0xd5a79147, 0x06ca6351, 0x14292967,
    0x27b70a85, 0x2e1b2138, 0x4d2c6dfc, 0x53380d13, 0x650a7354, 0x766a0abb, 0x81c2c92e, 0x92722c85,
    0xa2bfe8a1, 0xa81a664b, 0xc24b8b70, 0xc76c51a3, 0xd192e819, 0xd6990624, 0xf40e3585, 0x106aa070,
    0x19a4c116, 0x1e376c08, 0x2748774c, 0x34b0bcb5, 0x391c0cb3, 0x4ed8aa4a, 0x5b9cca4f, 0x682e6ff3,
    0x748f82ee, 0x78a5636f, 0x84c87814, 0x8cc70208, 0x90befffa, 0xa4506ceb, 0xbef9a3f7, 0xc67178f2};

std::uint32_t rotate(std::uint32_t value, int bits)
{
  return (value >> bits) | (value << (32 - bits));
}

void compress(std::array<std::uint32_t, 8> &state, const unsigned char *block)
{
  // expand the message schedule
  std::array<std::uint32_t, 64> words{};
  for (int k = 0; k < 16; ++k)
    words[k] = std::uint32_t(block[4 * k]) << 24 | std::uint32_t(block[4 * k + 1]) << 16
        | std::uint32_t(block[4 * k + 2]) << 8 | std::uint32_t(block[4 * k + 3]);
  for (int k = 16; k < 64; ++k) {
    std::uint32_t s0 = rotate(words[k - 15], 7) ^ rotate(words[k - 15], 18) ^ (words[k - 15] >> 3);
    std::uint32_t s1 = rotate(words[k - 2], 17) ^ rotate(words[k - 2], 19) ^ (words[k - 2] >> 10);
    words[k] = words[k - 16] + s0 + words[k - 7] + s1;
  }

  // run the 64 rounds
  std::uint32_t a = state[0], b = state[1], c = state[2], d = state[3];
  std::uint32_t e = state[4], f = state[5], g = state[6], h = state[7];
  for (int k = 0; k < 64; ++k) {
    std::uint32_t s1 = rotate(e, 6) ^ rotate(e, 11) ^ rotate(e, 25);
    std::uint32_t choice = (e & f) ^ (~e & g);
    std::uint32_t first = h + s1 + choice + roundConstants[k] + words[k];
    std::uint32_t s0 = rotate(a, 2) ^ rotate(a, 13) ^ rotate(a, 22);
    std::uint32_t majority = (a & b) ^ (a & c) ^ (b & c);
    std::uint32_t second = s0 + majority;
    h = g;
    g = f;
    f = e;
    e = d + first;
    d = c;
    c = b;
    b = a;
    a = first + second;
  }
  state[0] += a;
  state[1] += b;
  state[2] += c;
  state[3] += d;
  state[4] += e;
  state[5] += f;
  state[6] += g;
  state[7] += h;
}

}  // namespace

Sha256::Sha256()
    : state_{0x6a09e667, 0xbb67ae85, 0x3c6ef372, 0xa54ff53a, 0x510e527f, 0x9b05688c, 0x1f83d9ab, 0x5be0cd19}
{
}

void Sha256::add(const char *bytes, std::size_t count)
{
  length_ += count;

  // fill a partial block first
  if (held_ > 0) {
    std::size_t taken = std::min(count, block_.size() - held_);
    std::memcpy(block_.data() + held_, bytes, taken);
    held_ += taken;
    bytes += taken;
    count -= taken;
    if (held_ < block_.size())
      return;
    compress(state_, block_.data());
    held_ = 0;
  }

  // compress whole blocks in place
  for (; count >= block_.size(); bytes += block_.size(), count -= block_.size())
    compress(state_, reinterpret_cast<const unsigned char *>(bytes));

  // keep the rest
  std::memcpy(block_.data(), bytes, count);
  held_ = count;
}

std::string Sha256::hex()
{
  // pad with a one bit, zeros and the length in bits
  std::uint64_t bits = length_ * 8;
  char pad = char(0x80);
  add(&pad, 1);
  char zero = 0;
  while (held_ != 56)
    add(&zero, 1);
  for (int shift = 56; shift >= 0; shift -= 8) {
    char byte = char((bits >> shift) & 0xff);
    add(&byte, 1);
  }

  // print the state
  static const char digits[] = "0123456789abcdef";
  std::string text;
  for (std::uint32_t word : state_)
    for (int shift = 28; shift >= 0; shift -= 4)
      text += digits[(word >> shift) & 0xf];
  return text;
}

std::string sha256Hex(const std::string &bytes)
{
  Sha256 digest;
  digest.add(bytes.data(), bytes.size());
  return digest.hex();
}

std::string fileSha256(const std::string &path)
{
  std::ifstream file(path, std::ios::binary);
  if (!file)
    throw Failure(path + ": cannot open");

  // read in large pieces, so that a table of many megabytes is never held whole
  Sha256 digest;
  std::vector<char> buffer(1 << 20);
  while (file) {
    file.read(buffer.data(), std::streamsize(buffer.size()));
    digest.add(buffer.data(), std::size_t(file.gcount()));
  }
  if (file.bad())
    throw Failure(path + ": read error");
  return digest.hex();
}

}  // namespace otpole
