// JSON and digest tests

#include "CaseFiles.hh"
#include "report/Json.hh"
#include "common/Sha256.hh"

#include <cmath>

using namespace otpole;
using namespace otpole::testing;

TEST(Json, ReadsNestedValues)
{
  std::printf("reading an object with an array, escapes, null, true and NaN\n");
  JsonValue value = parseJson(R"({"a": [1, -2.5e1, "x\"y\u00e9"], "b": {"c": null, "d": true}, "e": NaN})", "case");
  ASSERT_TRUE(value.isObject());
  const JsonValue *a = value.find("a");
  ASSERT_TRUE(a && a->isArray());
  ASSERT_EQ(a->items.size(), 3u);
  EXPECT_DOUBLE_EQ(a->items[1].number, -25.0);
  EXPECT_EQ(a->items[2].text, "x\"y\xc3\xa9");
  EXPECT_EQ(value.find("b")->find("c")->kind, JsonValue::Kind::Null);
  EXPECT_TRUE(value.find("b")->find("d")->boolean);
  EXPECT_TRUE(std::isnan(value.find("e")->number));
  EXPECT_EQ(value.find("missing"), nullptr);
}

TEST(Json, GarbledTextFails)
{
  std::printf("reading a cut object, a trailing comma, a bare word and text after the value\n");
  failureOf([] { parseJson(R"({"a": [1, 2)", "case"); });
  failureOf([] { parseJson(R"({"a": 1,})", "case"); });
  failureOf([] { parseJson(R"({"a": yes})", "case"); });
  failureOf([] { parseJson(R"({"a": 1} x)", "case"); });
  failureOf([] { parseJson(R"({"a": 01.})", "case"); });
  failureOf([] { readJsonFile("/nonexistent/report.json"); });
}

TEST(Sha256, MatchesKnownDigests)
{
  std::printf("digesting the empty string, \"abc\" and a two-block message\n");
  EXPECT_EQ(sha256Hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(sha256Hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(sha256Hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
  failureOf([] { fileSha256("/nonexistent/file.lib"); });
}
