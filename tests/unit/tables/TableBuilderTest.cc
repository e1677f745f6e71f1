// Table sweep planning tests

#include "common/Failure.hh"
#include "tables/Ngspice.hh"
#include "tables/TableBuilder.hh"

#include <gtest/gtest.h>

#include <cstdio>

using namespace otpole;

TEST(TableBuilder, GeometryFromTheCommandLine)
{
  std::printf("reading geometries in model:w:l[:nf] form\n");
  Geometry g = parseGeometry("sky130_fd_pr__nfet_01v8:0.42:0.15");
  EXPECT_EQ(g.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_DOUBLE_EQ(g.width, 0.42);
  EXPECT_DOUBLE_EQ(g.length, 0.15);
  EXPECT_EQ(g.fingers, 1);
  EXPECT_EQ(parseGeometry("sky130_fd_pr__pfet_01v8_hvt:1.0:0.15:2").fingers, 2);
  EXPECT_THROW(parseGeometry("sky130_fd_pr__nfet_01v8:0.42"), Failure);
  EXPECT_THROW(parseGeometry("sky130_fd_pr__nfet_01v8:0.42:0.15x"), Failure);
  EXPECT_THROW(parseGeometry("sky130_fd_pr__nfet_01v8:-0.42:0.15"), Failure);
  EXPECT_THROW(parseGeometry("sky130_fd_pr__nfet_01v8:0.42:0.15:0"), Failure);
  EXPECT_THROW(parseGeometry("nokit_device:0.42:0.15"), Failure);
  EXPECT_THROW(parseGeometry(""), Failure);
}

TEST(TableBuilder, ProcessIsOneOfTheKitCorners)
{
  EXPECT_NO_THROW(checkProcess("tt"));
  EXPECT_NO_THROW(checkProcess("ss"));
  EXPECT_NO_THROW(checkProcess("ff"));
  EXPECT_THROW(checkProcess("nokit"), Failure);
  EXPECT_THROW(checkProcess(""), Failure);
}

TEST(TableBuilder, StepMustDivideTheRange)
{
  std::printf("laying grids over -0.6 V to 2.7 V\n");
  UniformAxis axis = sweepAxis("v", 0.05);
  EXPECT_EQ(axis.count, 67);
  EXPECT_DOUBLE_EQ(axis.start, -0.6);
  EXPECT_NEAR(axis.stop(), 2.7, 1e-12);
  EXPECT_EQ(sweepAxis("v", 0.1).count, 34);
  EXPECT_THROW(sweepAxis("v", 0.07), Failure);
  EXPECT_THROW(sweepAxis("v", 0.0), Failure);
}

TEST(TableBuilder, StorageLimits)
{
  // 94 points per axis hold 39.9 MB, 95 points 41.2 MB
  std::printf("checking tables of 94 and 95 points per axis against 40 MB\n");
  EXPECT_NO_THROW(checkStorage(94, 1, 94));
  EXPECT_THROW(checkStorage(95, 1, 95), Failure);
  auto sizes = checkStorage(59, 4, 4);
  EXPECT_NEAR(sizes.first, 59.0 * 59 * 59 * 6 * 8, 1.0);

  // one worker with 59 slices of 60 geometries writes 992 MB, of 61 geometries 1009 MB
  std::printf("checking one worker's output against 1 GB\n");
  EXPECT_NO_THROW(checkStorage(59, 60, 1));
  EXPECT_THROW(checkStorage(59, 61, 1), Failure);
  EXPECT_NO_THROW(checkStorage(59, 61, 2));
}

TEST(TableBuilder, JunctionProbesSeparateTheParts)
{
  // every probe reaches at least to the gate edge, and the first three at one width differ
  const auto &probes = junctionProbes();
  ASSERT_EQ(probes.size(), 6u);
  for (const auto &probe : probes)
    EXPECT_GE(probe.perimeter, probe.width);
  EXPECT_EQ(probes[0].area, 0.0);
  EXPECT_EQ(probes[0].perimeter, probes[0].width);
  EXPECT_NE(probes[4].width, probes[1].width);
}

TEST(TableBuilder, TemplateNeedsEveryValue)
{
  std::printf("filling deck templates\n");
  EXPECT_EQ(fillTemplate("a {x} b {y}", {{"x", "1"}, {"y", "2"}}), "a 1 b 2");
  EXPECT_THROW(fillTemplate("a {x} b {y}", {{"x", "1"}}), Failure);
  EXPECT_THROW(fillTemplate("a {x", {{"x", "1"}}), Failure);
  std::string deck = readTextFile(defaultTableDeckFolder() + "/sweep.sp");
  EXPECT_THROW(fillTemplate(deck, {{"corner", "tt_025C_1v80"}}), Failure);
}

TEST(TableBuilder, MeteredDeviceLines)
{
  MeteredDevice device;
  device.instance = "xm0";
  device.geometry = Geometry{"sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1};
  device.drain = "d";
  device.gate = "g";
  device.source = "s";
  device.bulk = "0";
  device.drainPerimeter = device.sourcePerimeter = 0.42;
  device.meterDrain = device.meterBulk = true;
  std::string lines = deviceLines(device);
  std::printf("%s", lines.c_str());
  EXPECT_NE(lines.find("vd_xm0 d d_xm0_d 0\n"), std::string::npos);
  EXPECT_NE(lines.find("vb_xm0 0 0_xm0_b 0\n"), std::string::npos);
  EXPECT_NE(lines.find("xm0 d_xm0_d g s 0_xm0_b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0 pd=0.42 ps=0.42"),
            std::string::npos);
  EXPECT_EQ(modelInstance("xm0", device.geometry.model), "@m.xm0.msky130_fd_pr__nfet_01v8");

  // a junction probe has no diffusion resistance
  EXPECT_EQ(lines.find("nrd="), std::string::npos);
  device.noDiffusionResistance = true;
  EXPECT_NE(deviceLines(device).find(" ps=0.42 nrd=0 nrs=0\n"), std::string::npos);
}
