#include <stdint.h>
#include <ucontext.h>

#include "ladclk_bringup.h"

#ifdef __cplusplus
extern "C" {
#endif
void ladclk_bus_edge(double time_ns, int prdata, int pready, int pslverr, int *select, int *enable, int *write,
                     int *address, int *data, int *done);
#ifdef __cplusplus
}
#endif

/* PREADY is tied high in ladclk_ctrl, so a transfer still waiting after this many edges has hung */
#define READY_EDGES 16

struct request {
    int select, enable, write, address, data;
};

static ucontext_t bench_context, driver_context;
static char driver_stack[256 * 1024];
static int started, finished;
static double edge_ns;
static struct request request;
static int response_data, response_ready, response_error;

/* the driver's coroutine runs until it needs the next CKREF edge */
static void next_edge(void)
{
    swapcontext(&driver_context, &bench_context);
}

static int transfer(int write, unsigned address, uint16_t data, uint16_t *value)
{
    int edges = 0;

    request.select = 1;
    request.enable = 0;
    request.write = write;
    request.address = (int)address;
    request.data = data;
    next_edge();

    request.enable = 1;
    do
        next_edge();
    while (!response_ready && ++edges < READY_EDGES);

    request.select = 0;
    request.enable = 0;
    if (!response_ready)
        return 2;
    if (value)
        *value = (uint16_t)response_data;
    return response_error ? 1 : 0;
}

static int bus_read(void *context, unsigned address, uint16_t *value)
{
    (void)context;
    return transfer(0, address, 0, value);
}

static int bus_write(void *context, unsigned address, uint16_t value)
{
    (void)context;
    return transfer(1, address, value, 0);
}

static void bus_idle(void *context, unsigned cycles)
{
    (void)context;
    while (cycles--)
        next_edge();
}

static double bus_now_us(void *context)
{
    (void)context;
    return edge_ns * 1e-3;
}

static void run_driver(void)
{
    static const struct ladclk_bus bus = {bus_read, bus_write, bus_idle, bus_now_us, 0};
    struct ladclk pll;

    ladclk_init(&pll, &bus);
    ladclk_bringup(&pll);
    finished = 1;
}

void ladclk_bus_edge(double time_ns, int prdata, int pready, int pslverr, int *select, int *enable, int *write,
                     int *address, int *data, int *done)
{
    edge_ns = time_ns;
    response_data = prdata;
    response_ready = pready;
    response_error = pslverr;

    if (!started) {
        started = 1;
        getcontext(&driver_context);
        driver_context.uc_stack.ss_sp = driver_stack;
        driver_context.uc_stack.ss_size = sizeof driver_stack;
        driver_context.uc_link = &bench_context;
        makecontext(&driver_context, run_driver, 0);
    }
    if (!finished)
        swapcontext(&bench_context, &driver_context);

    *select = request.select;
    *enable = request.enable;
    *write = request.write;
    *address = request.address;
    *data = request.data;
    *done = finished;
}
